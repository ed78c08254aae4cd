// ------------------------------------------------------------------------------
// filter.cpp : third-order passive loop filter
// ------------------------------------------------------------------------------
#include "filter.hpp"

namespace vt {

// C1 dv1/dt = i - (v1 - v2)/R2 - (v1 - v3)/R3 - g (v1 - vp)
// C2 dv2/dt = (v1 - v2)/R2 - g (v2 - vp)
// C3 dv3/dt = (v1 - v3)/R3
void Filter::rows(Matrix& a, double current, bool preset, double level) const {
    const double g2 = 1.0 / p_.r2;
    const double g3 = 1.0 / p_.r3;
    const double gs = preset ? 1.0 / p_.r_switch : 0.0;

    for (int i = kCpout; i <= kVctrl; ++i) a[i] = Vector{};

    a[kCpout][kCpout] = -(g2 + g3 + gs) / p_.c1;
    a[kCpout][kZero]  = g2 / p_.c1;
    a[kCpout][kVctrl] = g3 / p_.c1;
    a[kCpout][kOne]   = (current + gs * level) / p_.c1;

    a[kZero][kCpout]  = g2 / p_.c2;
    a[kZero][kZero]   = -(g2 + gs) / p_.c2;
    a[kZero][kOne]    = gs * level / p_.c2;

    a[kVctrl][kCpout] = g3 / p_.c3;
    a[kVctrl][kVctrl] = -g3 / p_.c3;
}

double Filter::preset_level(int select) const {
    switch (select & 3) {
        case 1:  return p_.vlo;
        case 2:  return p_.vhi;
        default: return p_.vmid;
    }
}

}  // namespace vt
