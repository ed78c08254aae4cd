// ------------------------------------------------------------------------------
// vco.cpp : band table of the ring oscillator
// ------------------------------------------------------------------------------
#include "vco.hpp"

#include <algorithm>

namespace vt {

namespace {
// Floor that keeps the ring running in a model far outside the table
constexpr double kFloor = 1e6;
}

size_t Vco::segment(double vctrl) const {
    const auto& grid = p_.vctrl;
    auto above = std::upper_bound(grid.begin(), grid.end(), vctrl);
    size_t index = static_cast<size_t>(above - grid.begin());
    if (index == 0) return 0;
    return std::min(index - 1, grid.size() - 2);
}

double Vco::frequency(int band, double vctrl) const {
    const auto& f = p_.freq[static_cast<size_t>(std::clamp(band, 0, 15))];
    size_t k = segment(vctrl);
    double slope = (f[k + 1] - f[k]) / (p_.vctrl[k + 1] - p_.vctrl[k]);
    return std::max(kFloor, f[k] + slope * (vctrl - p_.vctrl[k]));
}

double Vco::gain(int band, double vctrl) const {
    const auto& f = p_.freq[static_cast<size_t>(std::clamp(band, 0, 15))];
    size_t k = segment(vctrl);
    return (f[k + 1] - f[k]) / (p_.vctrl[k + 1] - p_.vctrl[k]);
}

}  // namespace vt
