// ------------------------------------------------------------------------------
// pfdcp.cpp : detector state machine and charge pump
// ------------------------------------------------------------------------------
#include "pfdcp.hpp"

#include <algorithm>

namespace vt {

void Pfdcp::ref_edge(double time, bool cal) {
    if (up_ && dn_) { ++missed_; return; }
    if (up_) return;
    up_ = true;
    if (dn_) {
        arbitrate(first_at_ - time);
        overlap(time, cal);
    } else {
        first_at_ = time;
    }
}

void Pfdcp::fb_edge(double time, bool cal) {
    if (up_ && dn_) { ++missed_; return; }
    if (dn_) return;
    dn_ = true;
    if (up_) {
        arbitrate(time - first_at_);
        overlap(time, cal);
    } else {
        first_at_ = time;
    }
}

void Pfdcp::arbitrate(double ref_lead) {
    if (ref_lead >= p_.early_lead_ref)
        early_ = true;
    else if (-ref_lead >= p_.early_lead_fb)
        early_ = false;
}

// The fixed charge (injection, sharing, skew) is spread over the overlap, so
// that a cycle at zero phase carries the measured charge of its curve.
void Pfdcp::overlap(double time, bool cal) {
    double length = cal ? p_.both_on_cal : p_.both_on;
    reset_at_ = time + length;
    fixed_    = (cal ? p_.fixed_charge_cal : p_.fixed_charge) / length;
}

void Pfdcp::reset() {
    up_ = dn_ = false;
    reset_at_ = -1;
    fixed_    = 0;
}

double Pfdcp::scale(const std::vector<double>& values, double cpout) const {
    const auto& v = p_.v_points;
    if (cpout <= v.front()) return values.front();
    if (cpout >= v.back()) return values.back();
    size_t k = static_cast<size_t>(std::upper_bound(v.begin(), v.end(), cpout) - v.begin()) - 1;
    double x = (cpout - v[k]) / (v[k + 1] - v[k]);
    return values[k] + x * (values[k + 1] - values[k]);
}

double Pfdcp::up_current(int icp, int trim, double cpout) const {
    return p_.i_up[static_cast<size_t>(std::clamp(icp, 0, 7))] *
           p_.trim_ratio[static_cast<size_t>(std::clamp(trim, 0, 15))] * scale(p_.up_scale, cpout);
}

double Pfdcp::dn_current(int icp, double cpout) const {
    return p_.i_dn[static_cast<size_t>(std::clamp(icp, 0, 7))] * scale(p_.dn_scale, cpout);
}

double Pfdcp::current(int icp, int trim, bool enabled, double cpout) const {
    if (!enabled) return 0.0;
    double i = 0.0;
    if (up_) i += up_current(icp, trim, cpout);
    if (dn_) i -= dn_current(icp, cpout);
    if (up_ && dn_) i += fixed_;
    return i;
}

}  // namespace vt
