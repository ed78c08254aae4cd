// ------------------------------------------------------------------------------
// params.hpp : measured block parameters of one corner
// ------------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace vt {

struct FilterParams {
    double r2 = 0, c1 = 0, c2 = 0, r3 = 0, c3 = 0;
    double r_switch = 0;                       // preset switch on-resistance
    double vlo = 0, vmid = 0, vhi = 0;         // preset levels from bias
};

struct VcoParams {
    std::vector<double> vctrl;                 // grid, V
    std::vector<std::vector<double>> freq;     // [band][grid], output Hz
    double              slope_vctrl = 0;       // grid point where the slope is imposed, V
    std::vector<double> slope;                 // [band] local gain there, Hz/V; empty for none
    double              pole = 0;              // tuning-path pole, Hz; 0 for none
    std::vector<double> settle_s;              // times after en, s; empty for none
    std::vector<double> settle_error;          // f / f_final - 1 at each time
};

struct PumpParams {
    std::vector<double> i_up;                  // [icp] at trim 8, A
    std::vector<double> i_dn;                  // [icp], A
    std::vector<double> trim_ratio;            // [trim] UP current over trim 8
    std::vector<double> v_points;              // cpout levels of the compliance scale
    std::vector<double> up_scale, dn_scale;    // current over its value at vmid
    double both_on          = 0;               // s, cal low
    double both_on_cal      = 0;               // s, cal high
    double fixed_charge     = 0;               // C at zero phase beyond mismatch, cal low
    double fixed_charge_cal = 0;               // C, cal high
    double early_lead_ref   = 0;               // s, ref lead from which early turns high
    double early_lead_fb    = 0;               // s, fb lead from which early turns low
};

struct DividerParams {
    std::vector<double> delay;                 // [p - 5], clk fall to div_out rise, s
};

struct Params {
    std::string   corner;
    double        vdd = 0, temp = 27, ref_period = 20e-9;
    FilterParams  filter;
    VcoParams     vco;
    PumpParams    pump;
    DividerParams divider;
};

// Longest fixed-bias settling curve
constexpr size_t kSettlePoints = 20;

// Control levels of the band table: 0.40 V, VDD/4, VDD/2, 3 VDD/4, VDD - 0.40 V
std::vector<double> vco_levels(double vdd);

Params load_params(const std::string& path);
void   check_params(const Params& params);

}  // namespace vt
