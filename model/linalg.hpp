// ------------------------------------------------------------------------------
// linalg.hpp : small dense matrices and the matrix exponential
// ------------------------------------------------------------------------------
#pragma once

#include <array>
#include <cmath>

namespace vt {

constexpr int kStates = 6;

using Vector = std::array<double, kStates>;
using Matrix = std::array<Vector, kStates>;

inline Matrix zero_matrix() {
    Matrix m{};
    return m;
}

inline Matrix identity() {
    Matrix m{};
    for (int i = 0; i < kStates; ++i) m[i][i] = 1.0;
    return m;
}

inline Matrix multiply(const Matrix& a, const Matrix& b) {
    Matrix c{};
    for (int i = 0; i < kStates; ++i)
        for (int k = 0; k < kStates; ++k) {
            double aik = a[i][k];
            if (aik == 0.0) continue;
            for (int j = 0; j < kStates; ++j) c[i][j] += aik * b[k][j];
        }
    return c;
}

inline Vector multiply(const Matrix& a, const Vector& x) {
    Vector y{};
    for (int i = 0; i < kStates; ++i)
        for (int j = 0; j < kStates; ++j) y[i] += a[i][j] * x[j];
    return y;
}

// Scaling and squaring with a Taylor series. The norm is brought under 1/8
// first, where 14 terms leave an error far below double rounding.
inline Matrix expm(const Matrix& a, double t) {
    double norm = 0;
    for (int i = 0; i < kStates; ++i) {
        double row = 0;
        for (int j = 0; j < kStates; ++j) row += std::fabs(a[i][j] * t);
        norm = std::fmax(norm, row);
    }
    int squarings = 0;
    if (norm > 0.125) squarings = static_cast<int>(std::ceil(std::log2(norm / 0.125)));
    double scale = t / std::ldexp(1.0, squarings);

    Matrix scaled{};
    for (int i = 0; i < kStates; ++i)
        for (int j = 0; j < kStates; ++j) scaled[i][j] = a[i][j] * scale;

    Matrix sum = identity();
    Matrix term = identity();
    for (int n = 1; n <= 14; ++n) {
        term = multiply(term, scaled);
        for (int i = 0; i < kStates; ++i)
            for (int j = 0; j < kStates; ++j) term[i][j] /= n;
        for (int i = 0; i < kStates; ++i)
            for (int j = 0; j < kStates; ++j) sum[i][j] += term[i][j];
    }
    for (int s = 0; s < squarings; ++s) sum = multiply(sum, sum);
    return sum;
}

}  // namespace vt
