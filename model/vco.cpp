// ------------------------------------------------------------------------------
// vco.cpp : band table of the ring oscillator
// ------------------------------------------------------------------------------
#include "vco.hpp"

#include <algorithm>
#include <cmath>

namespace vt {

namespace {
// Floor that keeps the ring running in a model far outside the table
constexpr double kFloor = 1e6;

// Three-point end slope of a shape-preserving cubic
double end_slope(double h0, double h1, double d0, double d1) {
    double m = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1);
    if (m * d0 <= 0) return 0.0;
    if (d0 * d1 <= 0 && std::fabs(m) > std::fabs(3 * d0)) return 3 * d0;
    return m;
}
}  // namespace

// ------------------------------------------------------------------------------
// Monotone cubic
// ------------------------------------------------------------------------------

std::vector<double> monotone_slopes(const std::vector<double>& x, const std::vector<double>& y,
                                    int fixed, double slope) {
    const size_t n = x.size();
    std::vector<double> m(n, 0.0);
    if (n < 2) return m;
    std::vector<double> h(n - 1), d(n - 1);
    for (size_t k = 0; k + 1 < n; ++k) {
        h[k] = x[k + 1] - x[k];
        d[k] = (y[k + 1] - y[k]) / h[k];
    }
    if (n == 2) {
        m[0] = m[1] = d[0];
    } else {
        // weighted harmonic means inside, three-point formula at the ends
        for (size_t k = 1; k + 1 < n; ++k) {
            if (d[k - 1] * d[k] <= 0) continue;
            double w1 = 2 * h[k] + h[k - 1], w2 = h[k] + 2 * h[k - 1];
            m[k] = (w1 + w2) / (w1 / d[k - 1] + w2 / d[k]);
        }
        m[0] = end_slope(h[0], h[1], d[0], d[1]);
        m[n - 1] = end_slope(h[n - 2], h[n - 3], d[n - 2], d[n - 3]);
    }
    bool pinned = fixed >= 0 && static_cast<size_t>(fixed) < n;
    if (pinned) m[static_cast<size_t>(fixed)] = slope;

    // Both ends of every segment are kept inside the box 0 <= m/d <= 3, which
    // is monotone end by end, so the fixed slope is cut only when it alone lies
    // outside.
    for (size_t k = 0; k + 1 < n; ++k)
        for (size_t end : {k, k + 1}) {
            if (d[k] == 0) { m[end] = 0; continue; }
            double ratio = m[end] / d[k];
            if (ratio < 0) m[end] = 0;
            else if (ratio > 3) m[end] = 3 * d[k];
        }
    return m;
}

Vco::Vco(const VcoParams& params) : p_(params) {
    int fixed = -1;
    for (size_t k = 0; k < p_.vctrl.size(); ++k)
        if (!p_.slope.empty() && std::fabs(p_.vctrl[k] - p_.slope_vctrl) < 1e-9) fixed = static_cast<int>(k);
    for (size_t band = 0; band < p_.freq.size(); ++band) {
        bool has = fixed >= 0 && band < p_.slope.size();
        slopes_.push_back(monotone_slopes(p_.vctrl, p_.freq[band], has ? fixed : -1,
                                          has ? p_.slope[band] : 0.0));
    }
}

// ------------------------------------------------------------------------------
// Table look-up
// ------------------------------------------------------------------------------

size_t Vco::segment(double vctrl) const {
    const auto& grid = p_.vctrl;
    auto above = std::upper_bound(grid.begin(), grid.end(), vctrl);
    size_t index = static_cast<size_t>(above - grid.begin());
    if (index == 0) return 0;
    return std::min(index - 1, grid.size() - 2);
}

double Vco::frequency(int band, double vctrl) const {
    size_t b = static_cast<size_t>(std::clamp(band, 0, 15));
    const auto& f = p_.freq[b];
    const auto& m = slopes_[b];
    const auto& x = p_.vctrl;
    if (vctrl <= x.front()) return std::max(kFloor, f.front() + m.front() * (vctrl - x.front()));
    if (vctrl >= x.back()) return std::max(kFloor, f.back() + m.back() * (vctrl - x.back()));
    size_t k = segment(vctrl);
    double h = x[k + 1] - x[k], t = (vctrl - x[k]) / h;
    double h00 = (1 + 2 * t) * (1 - t) * (1 - t), h10 = t * (1 - t) * (1 - t);
    double h01 = t * t * (3 - 2 * t), h11 = t * t * (t - 1);
    return std::max(kFloor, h00 * f[k] + h10 * h * m[k] + h01 * f[k + 1] + h11 * h * m[k + 1]);
}

double Vco::gain(int band, double vctrl) const {
    size_t b = static_cast<size_t>(std::clamp(band, 0, 15));
    const auto& f = p_.freq[b];
    const auto& m = slopes_[b];
    const auto& x = p_.vctrl;
    if (vctrl <= x.front()) return m.front();
    if (vctrl >= x.back()) return m.back();
    size_t k = segment(vctrl);
    double h = x[k + 1] - x[k], t = (vctrl - x[k]) / h;
    double d00 = 6 * t * (t - 1), d10 = (1 - t) * (1 - 3 * t);
    double d01 = -d00, d11 = t * (3 * t - 2);
    return (d00 * f[k] + d01 * f[k + 1]) / h + d10 * m[k] + d11 * m[k + 1];
}

// ------------------------------------------------------------------------------
// Fixed-bias settling
// ------------------------------------------------------------------------------

double Vco::settle_scale(double since_en) const {
    const auto& times = p_.settle_s;
    const auto& errors = p_.settle_error;
    if (times.empty() || since_en < 0 || since_en > times.back()) return 1.0;
    if (since_en <= times.front()) return 1 + errors.front();
    size_t k = static_cast<size_t>(std::upper_bound(times.begin(), times.end(), since_en) - times.begin());
    if (k >= times.size()) return 1 + errors.back();
    double t = (since_en - times[k - 1]) / (times[k] - times[k - 1]);
    return 1 + errors[k - 1] + t * (errors[k] - errors[k - 1]);
}

double Vco::settle_slope(double since_en) const {
    const auto& times = p_.settle_s;
    const auto& errors = p_.settle_error;
    if (times.empty() || since_en <= times.front() || since_en >= times.back()) return 0.0;
    size_t k = static_cast<size_t>(std::upper_bound(times.begin(), times.end(), since_en) - times.begin());
    return (errors[k] - errors[k - 1]) / (times[k] - times[k - 1]);
}

double Vco::next_settle_point(double since_en) const {
    const auto& times = p_.settle_s;
    auto next = std::upper_bound(times.begin(), times.end(), since_en);
    return next == times.end() ? -1.0 : *next;
}

}  // namespace vt
