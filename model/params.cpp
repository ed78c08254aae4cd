// ------------------------------------------------------------------------------
// params.cpp : parameter file reader and checks
// ------------------------------------------------------------------------------
#include "params.hpp"

#include <cmath>
#include <cstdio>
#include <stdexcept>

#include "json.hpp"
#include "vco.hpp"

namespace vt {

namespace {

void positive(double value, const std::string& name) {
    if (!(value > 0) || !std::isfinite(value))
        throw std::runtime_error("params: " + name + " must be positive and finite");
}

void finite(double value, const std::string& name) {
    if (!std::isfinite(value)) throw std::runtime_error("params: " + name + " must be finite");
}

void all_positive(const std::vector<double>& values, const std::string& name, size_t size) {
    if (values.size() != size)
        throw std::runtime_error("params: " + name + " has " + std::to_string(values.size()) +
                                 " values, expected " + std::to_string(size));
    for (double value : values) positive(value, name);
}

// Window ends and the fall allowed by the band checks
constexpr double kWindow      = 0.40;
constexpr double kFallAllowed = 5e-4;
constexpr double kSlopeMatch  = 0.02;
constexpr double kPoleLow     = 1e6;
constexpr double kPoleHigh    = 100e9;

std::string band_name(size_t band) { return "params: vco band " + std::to_string(band); }

void check_settle(const VcoParams& vco) {
    const auto& times = vco.settle_s;
    const auto& errors = vco.settle_error;
    if (times.size() != errors.size())
        throw std::runtime_error("params: vco.settle_s has " + std::to_string(times.size()) +
                                 " times against " + std::to_string(errors.size()) + " errors");
    if (times.size() > kSettlePoints)
        throw std::runtime_error("params: vco settling curve has " + std::to_string(times.size()) +
                                 " points, at most " + std::to_string(kSettlePoints) + " allowed");
    for (size_t k = 0; k < times.size(); ++k) {
        positive(times[k], "vco.settle_s");
        finite(errors[k], "vco.settle_error");
        if (!(errors[k] > -1))
            throw std::runtime_error("params: vco.settle_error stops the ring");
        if (k > 0 && !(times[k] > times[k - 1]))
            throw std::runtime_error("params: vco.settle_s does not rise at point " + std::to_string(k));
    }
}

void check_vco(const VcoParams& vco, double vdd) {
    std::vector<double> levels = vco_levels(vdd);
    if (vco.vctrl.size() != levels.size())
        throw std::runtime_error("params: vco.vctrl has " + std::to_string(vco.vctrl.size()) +
                                 " levels, expected 0.40 V, VDD/4, VDD/2, 3 VDD/4 and VDD - 0.40 V");
    for (size_t k = 0; k < levels.size(); ++k)
        if (std::fabs(vco.vctrl[k] - levels[k]) > 1e-3)
            throw std::runtime_error("params: vco.vctrl level " + std::to_string(k) + " is " +
                                     std::to_string(vco.vctrl[k]) + " V, expected " +
                                     std::to_string(levels[k]) + " V");
    if (vco.freq.size() != 16) throw std::runtime_error("params: vco.freq needs 16 bands");
    for (const auto& band : vco.freq) all_positive(band, "vco.freq", levels.size());
    if (std::fabs(vco.slope_vctrl - levels[2]) > 1e-3)
        throw std::runtime_error("params: vco.slope_vctrl is not VDD/2");
    all_positive(vco.slope, "vco.slope", 16);
    if (!(vco.pole >= kPoleLow && vco.pole <= kPoleHigh))
        throw std::runtime_error("params: vco.pole_hz " + std::to_string(vco.pole) +
                                 " lies outside 1 MHz to 100 GHz");
    check_settle(vco);

    Vco curve(vco);
    for (size_t band = 0; band < 16; ++band) {
        const auto& f = vco.freq[band];
        for (size_t k = 1; k < f.size(); ++k)
            if (f[k] < f[k - 1] * (1 - kFallAllowed))
                throw std::runtime_error(band_name(band) + " falls by more than 0.05 % between " +
                                         std::to_string(vco.vctrl[k - 1]) + " and " +
                                         std::to_string(vco.vctrl[k]) + " V");
        if (!(f[2] > f[1] && f[3] > f[2]))
            throw std::runtime_error(band_name(band) + " does not rise between VDD/4 and 3 VDD/4");
        double gain = curve.gain(static_cast<int>(band), vco.slope_vctrl);
        if (std::fabs(gain - vco.slope[band]) > kSlopeMatch * vco.slope[band]) {
            char text[160];
            std::snprintf(text, sizeof text, " gains %.4g Hz/V at VDD/2 against a measured slope of "
                          "%.4g Hz/V", gain, vco.slope[band]);
            throw std::runtime_error(band_name(band) + text);
        }
    }
}

}  // namespace

std::vector<double> vco_levels(double vdd) {
    return {kWindow, vdd / 4, vdd / 2, 3 * vdd / 4, vdd - kWindow};
}

Params load_params(const std::string& path) {
    Json root = read_json(path);
    Params params;
    params.corner     = root.at("corner").text;
    params.vdd        = root.at("vdd").as_number();
    params.temp       = root.at("temp").as_number();
    params.ref_period = root.at("ref_period").as_number();

    const Json& filter = root.at("filter");
    params.filter.r2       = filter.at("r2").as_number();
    params.filter.c1       = filter.at("c1").as_number();
    params.filter.c2       = filter.at("c2").as_number();
    params.filter.r3       = filter.at("r3").as_number();
    params.filter.c3       = filter.at("c3").as_number();
    params.filter.r_switch = filter.at("r_switch").as_number();
    params.filter.vlo      = filter.at("vlo").as_number();
    params.filter.vmid     = filter.at("vmid").as_number();
    params.filter.vhi      = filter.at("vhi").as_number();

    const Json& vco = root.at("vco");
    params.vco.vctrl = vco.at("vctrl").as_numbers();
    for (const Json& band : vco.at("freq").items) params.vco.freq.push_back(band.as_numbers());
    params.vco.slope_vctrl = vco.at("slope_vctrl").as_number();
    params.vco.slope       = vco.at("slope").as_numbers();
    params.vco.pole        = vco.at("pole_hz").as_number();

    // Files written before the settling curve read as settled from en.
    bool has_times = vco.fields.count("settle_s") > 0, has_errors = vco.fields.count("settle_error") > 0;
    if (has_times != has_errors)
        throw std::runtime_error("params: vco.settle_s and vco.settle_error come together");
    if (has_times) {
        params.vco.settle_s     = vco.at("settle_s").as_numbers();
        params.vco.settle_error = vco.at("settle_error").as_numbers();
    }

    const Json& pump = root.at("pump");
    params.pump.i_up        = pump.at("i_up").as_numbers();
    params.pump.i_dn        = pump.at("i_dn").as_numbers();
    params.pump.trim_ratio  = pump.at("trim_ratio").as_numbers();
    params.pump.v_points    = pump.at("v_points").as_numbers();
    params.pump.up_scale    = pump.at("up_scale").as_numbers();
    params.pump.dn_scale    = pump.at("dn_scale").as_numbers();
    params.pump.both_on     = pump.at("both_on").as_number();
    params.pump.both_on_cal = pump.at("both_on_cal").as_number();
    params.pump.fixed_charge     = pump.at("fixed_charge").as_number();
    params.pump.fixed_charge_cal = pump.at("fixed_charge_cal").as_number();
    params.pump.early_lead_ref   = pump.at("early_lead_ref").as_number();
    params.pump.early_lead_fb    = pump.at("early_lead_fb").as_number();

    params.divider.delay = root.at("divider").at("delay").as_numbers();

    check_params(params);
    return params;
}

void check_params(const Params& params) {
    positive(params.vdd, "vdd");
    positive(params.ref_period, "ref_period");

    const FilterParams& f = params.filter;
    positive(f.r2, "filter.r2");
    positive(f.c1, "filter.c1");
    positive(f.c2, "filter.c2");
    positive(f.r3, "filter.r3");
    positive(f.c3, "filter.c3");
    positive(f.r_switch, "filter.r_switch");
    positive(f.vlo, "filter.vlo");
    positive(f.vmid, "filter.vmid");
    positive(f.vhi, "filter.vhi");

    check_vco(params.vco, params.vdd);

    all_positive(params.pump.i_up, "pump.i_up", 8);
    all_positive(params.pump.i_dn, "pump.i_dn", 8);
    all_positive(params.pump.trim_ratio, "pump.trim_ratio", 16);
    size_t levels = params.pump.v_points.size();
    if (levels < 2) throw std::runtime_error("params: pump.v_points needs two points or more");
    all_positive(params.pump.up_scale, "pump.up_scale", levels);
    all_positive(params.pump.dn_scale, "pump.dn_scale", levels);
    positive(params.pump.both_on, "pump.both_on");
    positive(params.pump.both_on_cal, "pump.both_on_cal");
    finite(params.pump.fixed_charge, "pump.fixed_charge");
    finite(params.pump.fixed_charge_cal, "pump.fixed_charge_cal");
    finite(params.pump.early_lead_ref, "pump.early_lead_ref");
    finite(params.pump.early_lead_fb, "pump.early_lead_fb");
    if (params.pump.early_lead_ref + params.pump.early_lead_fb < 0)
        throw std::runtime_error("params: pump.early_lead_ref and pump.early_lead_fb overlap");

    all_positive(params.divider.delay, "divider.delay", 16);
}

}  // namespace vt
