// ------------------------------------------------------------------------------
// params.cpp : parameter file reader and checks
// ------------------------------------------------------------------------------
#include "params.hpp"

#include <cmath>
#include <stdexcept>

#include "json.hpp"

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

}  // namespace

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

    size_t grid = params.vco.vctrl.size();
    if (grid < 2) throw std::runtime_error("params: vco.vctrl needs two points or more");
    for (size_t k = 1; k < grid; ++k)
        if (!(params.vco.vctrl[k] > params.vco.vctrl[k - 1]))
            throw std::runtime_error("params: vco.vctrl must rise");
    if (params.vco.freq.size() != 16) throw std::runtime_error("params: vco.freq needs 16 bands");
    for (const auto& band : params.vco.freq) all_positive(band, "vco.freq", grid);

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

    all_positive(params.divider.delay, "divider.delay", 16);
}

}  // namespace vt
