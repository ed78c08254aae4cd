// ------------------------------------------------------------------------------
// test_model.cpp : closed-form checks of the loop model
// ------------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "Vmash111.h"
#include "divider.hpp"
#include "filter.hpp"
#include "loop.hpp"
#include "pfdcp.hpp"
#include "scenario.hpp"
#include "verilated.h"

namespace {

int failures = 0;

void check(bool ok, const char* what, double got, double want) {
    std::printf("%s %-48s got %.9g want %.9g\n", ok ? "pass" : "FAIL", what, got, want);
    if (!ok) ++failures;
}

void close(const char* what, double got, double want, double tolerance) {
    check(std::fabs(got - want) <= tolerance * std::fabs(want), what, got, want);
}

vt::Params nominal() {
    vt::Params p;
    p.corner = "test";
    p.vdd = 1.8;
    p.ref_period = 20e-9;
    p.filter = {19.9e3, 1.1e-12, 25.6e-12, 48.5e3, 0.44e-12, 500.0, 0.45, 0.9, 1.35};
    p.vco.vctrl = {0.4, 0.9, 1.4};
    for (int band = 0; band < 16; ++band) {
        double centre = 1.0e9 * std::pow(0.93, band);
        p.vco.freq.push_back({0.8 * centre, centre, 1.2 * centre});
    }
    p.pump.i_up.assign(8, 20e-6);
    p.pump.i_dn.assign(8, 20e-6);
    p.pump.trim_ratio.assign(16, 1.0);
    p.pump.v_points = {0.4, 1.4};
    p.pump.up_scale = {1.0, 1.0};
    p.pump.dn_scale = {1.0, 1.0};
    p.pump.both_on = 0.35e-9;
    p.pump.both_on_cal = 2e-9;
    p.divider.delay.assign(16, 0.3e-9);
    return p;
}

vt::Vector step(const vt::FilterParams& fp, double current, const vt::Vector& x, double t) {
    vt::Filter filter(fp);
    vt::Matrix a{};
    filter.rows(a, current, false, 0.0);
    return vt::multiply(vt::expm(a, t), x);
}

// ------------------------------------------------------------------------------
// Filter step
// ------------------------------------------------------------------------------

void filter_tests() {
    vt::FilterParams fp = nominal().filter;
    const double current = 20e-6;

    // every capacitor is to ground, so the charge is the current's integral
    for (double t : {1e-9, 20e-9, 1e-6}) {
        vt::Vector x = step(fp, current, {0, 0, 0, 0, 1}, t);
        double charge = fp.c1 * x[0] + fp.c2 * x[1] + fp.c3 * x[2];
        close("filter charge equals I t", charge, current * t, 1e-9);
    }

    // with R3 open the network is C1 beside R2 and C2:
    // v1 = I t / (C1 + C2) + I R2 (C2 / (C1 + C2))^2 (1 - exp(-t / tau))
    vt::FilterParams two = fp;
    two.r3 = 1e18;
    two.c3 = 1e-15;
    double csum = two.c1 + two.c2;
    double tau = two.r2 * two.c1 * two.c2 / csum;
    for (double t : {0.2 * tau, tau, 5 * tau, 40 * tau}) {
        vt::Vector x = step(two, current, {0, 0, 0, 0, 1}, t);
        double want = current * t / csum +
                      current * two.r2 * std::pow(two.c2 / csum, 2) * (1 - std::exp(-t / tau));
        close("filter cpout, second-order closed form", x[0], want, 1e-9);
    }

    // vctrl follows cpout through R3 C3 once cpout is held: preset to 0.9 V
    vt::Filter filter(fp);
    vt::Matrix a{};
    filter.rows(a, 0.0, true, 0.9);
    vt::Vector x = vt::multiply(vt::expm(a, 2e-6), vt::Vector{0, 0, 0, 0, 1});
    close("preset pulls vctrl to its level", x[2], 0.9, 1e-6);

    // expm against a scalar exponential
    vt::Matrix s{};
    s[0][0] = -3.0e7;
    vt::Matrix e = vt::expm(s, 1e-7);
    close("expm of a scalar", e[0][0], std::exp(-3.0), 1e-12);
}

// ------------------------------------------------------------------------------
// Oscillator phase crossing
// ------------------------------------------------------------------------------

void crossing_tests() {
    vt::Params p = nominal();
    const int nint = 10;
    vt::Codes codes;
    codes.en = true;
    codes.band = 3;
    codes.preset = false;
    codes.pump_en = false;
    codes.p = nint;

    vt::Loop loop(p, std::make_unique<vt::FixedCodes>(codes, nint, 0, false));
    loop.set_filter(0.9, 0.9, 0.9);
    loop.run_until(2e-6);
    double f = 1.0e9 * std::pow(0.93, 3);
    const auto& div = loop.edges().div;
    check(div.size() > 100, "div_out edges at constant frequency", div.size(), 100);
    if (div.size() > 10) {
        close("first div_out edge at p / f plus the delay", div[0], nint / f + 0.3e-9, 1e-12);
        close("div_out period p / f", div[10] - div[9], nint / f, 1e-12);
        close("div_out period far on", div.back() - div[div.size() - 2], nint / f, 1e-9);
    }

    // falling frequency, the case where Newton converges from below
    // With C1 and C2 too large to move, vctrl relaxes through R3 C3 alone and
    // the phase is f(vc) t + K (v0 - vc) tau (1 - exp(-t / tau)).
    vt::Params slow = p;
    slow.filter.c1 = 1.0;
    slow.filter.c2 = 1.0;
    const double v0 = 1.3, vc = 0.5, tau = slow.filter.r3 * slow.filter.c3;
    const double gain = 0.4 * f, f_end = f + gain * (vc - 0.9);
    auto phase = [&](double t) { return f_end * t + gain * (v0 - vc) * tau * (1 - std::exp(-t / tau)); };
    vt::Loop falling(slow, std::make_unique<vt::FixedCodes>(codes, nint, 0, false));
    falling.set_filter(vc, vc, v0);
    falling.run_until(300e-9);
    double worst = 0;
    int count = 0;
    for (double edge : falling.edges().div) {
        double low = 0, high = 300e-9, target = nint * (++count);
        for (int k = 0; k < 200; ++k) {
            double mid = 0.5 * (low + high);
            (phase(mid) < target ? low : high) = mid;
        }
        worst = std::max(worst, std::fabs(edge - 0.3e-9 - low));
    }
    check(worst < 1e-12, "edges on a falling frequency, worst error (s)", worst, 0);
    check(count > 10, "edges on a falling frequency, count", count, 10);

    // the pipeline: a word issued at edge k sets the cycle from k+2 to k+3
    vt::DividerParams dp = p.divider;
    vt::Divider divider(dp);
    divider.reset(8);
    std::vector<int> lengths;
    int words[] = {11, 12, 13, 14};
    for (int k = 0; k < 4; ++k) {
        lengths.push_back(divider.start_cycle());
        divider.load(words[k]);
    }
    check(lengths[2] == 11 && lengths[3] == 12, "word of edge k sets cycle k+2", lengths[2], 11);
}

// ------------------------------------------------------------------------------
// Arbiter flag against the measured turning leads
// ------------------------------------------------------------------------------

// early after one comparison with ref ahead of fb by ref_lead (negative: fb ahead)
bool compare(vt::Pfdcp& pfd, double ref_lead) {
    if (ref_lead >= 0) { pfd.ref_edge(0, false); pfd.fb_edge(ref_lead, false); }
    else               { pfd.fb_edge(0, false);  pfd.ref_edge(-ref_lead, false); }
    bool early = pfd.early();
    pfd.reset();
    return early;
}

std::string write_params(const vt::Params& p, const std::string& name, const std::string& drop = "");
bool loads(const std::string& path, std::string* reason = nullptr);

void arbiter_tests() {
    // a flag that keeps its decision from 300 ps of fb lead to 500 ps of ref lead
    vt::PumpParams sticky = nominal().pump;
    sticky.early_lead_ref = 500e-12;
    sticky.early_lead_fb  = 300e-12;
    vt::Pfdcp pfd(sticky);
    const struct { double lead; bool early; const char* what; } steps[] = {
        {-1e-9,     false, "fb 1 ns ahead sets fb first"},
        {400e-12,   false, "ref 400 ps ahead keeps fb first"},
        {600e-12,   true,  "ref 600 ps ahead sets ref first"},
        {-200e-12,  true,  "fb 200 ps ahead keeps ref first"},
        {-400e-12,  false, "fb 400 ps ahead sets fb first"},
        {499e-12,   false, "ref 499 ps ahead keeps fb first"},
        {500e-12,   true,  "ref 500 ps ahead sets ref first"},
    };
    for (const auto& step : steps) {
        bool early = compare(pfd, step.lead);
        check(early == step.early, step.what, early, step.early);
    }

    // an offset: fb must lead by more than 40 ps, whatever came before
    vt::PumpParams offset = nominal().pump;
    offset.early_lead_ref = -40e-12;
    offset.early_lead_fb  = 40e-12;
    vt::Pfdcp shifted(offset);
    for (double first : {-1e-9, 1e-9}) {
        compare(shifted, first);
        bool near = compare(shifted, -30e-12);
        check(near, "offset: fb 30 ps ahead reads ref first", near, true);
        compare(shifted, first);
        bool far = compare(shifted, -50e-12);
        check(!far, "offset: fb 50 ps ahead reads fb first", far, false);
    }

    // a file without the leads is refused
    std::string reason;
    check(!loads(write_params(nominal(), "no_early_lead", "early_lead_fb"), &reason),
          "loader refuses a file without early_lead_fb", 0, 1);

    // leads that overlap are refused
    vt::Params bad = nominal();
    bad.pump.early_lead_ref = -50e-12;
    bad.pump.early_lead_fb  = 40e-12;
    bool refused = false;
    try { vt::check_params(bad); } catch (const std::runtime_error&) { refused = true; }
    check(refused, "overlapping arbiter leads refused", refused, true);
}

// ------------------------------------------------------------------------------
// Detector charge against the measured curve
// ------------------------------------------------------------------------------

// Charge of one detector cycle with fb at phase after ref, and the early flag
double cycle_charge(vt::Pfdcp& pfd, double phase, bool cal, bool* early) {
    const double cpout = 0.9;
    double first = std::min(0.0, phase), second = std::max(0.0, phase);
    if (phase >= 0) pfd.ref_edge(first, cal); else pfd.fb_edge(first, cal);
    double charge = pfd.current(2, 8, true, cpout) * (second - first);
    if (phase >= 0) pfd.fb_edge(second, cal); else pfd.ref_edge(second, cal);
    charge += pfd.current(2, 8, true, cpout) * (pfd.reset_time() - second);
    *early = pfd.early();
    pfd.reset();
    return charge;
}

void pump_tests() {
    vt::PumpParams pp = nominal().pump;
    const double up = 22e-6, dn = 18e-6;
    pp.i_up.assign(8, up);
    pp.i_dn.assign(8, dn);
    pp.fixed_charge = 0.5e-15;
    pp.fixed_charge_cal = -1.5e-15;
    vt::Pfdcp pfd(pp);

    // q = I_up t_up - I_dn t_dn + q_fixed, the form the pump curves are fitted to
    for (bool cal : {false, true}) {
        double both_on = cal ? pp.both_on_cal : pp.both_on;
        double fixed = cal ? pp.fixed_charge_cal : pp.fixed_charge;
        for (double phase : {-1e-9, 0.0, 1e-9}) {
            double up_time = phase > 0 ? phase + both_on : both_on;
            double dn_time = phase < 0 ? -phase + both_on : both_on;
            bool early = false;
            char label[64];
            std::snprintf(label, sizeof label, "cycle charge, cal %d, phase %+.0f ns", cal, phase * 1e9);
            close(label, cycle_charge(pfd, phase, cal, &early), up * up_time - dn * dn_time + fixed, 1e-9);
            if (phase != 0) {
                std::snprintf(label, sizeof label, "early flag, cal %d, phase %+.0f ns", cal, phase * 1e9);
                check(early == (phase > 0), label, early, phase > 0);
            }
        }
    }
}

// ------------------------------------------------------------------------------
// Modulator copy against rtl/mash111.sv
// ------------------------------------------------------------------------------

void mash_tests() {
    for (uint32_t frac : {1u, 314573u, 524288u, 1048000u}) {
        auto context = std::make_unique<VerilatedContext>();
        auto rtl = std::make_unique<Vmash111>(context.get());
        const int nint = 12;
        rtl->nint = nint;
        rtl->frac = frac;
        rtl->enable = 0;
        rtl->rst_n = 0;
        rtl->div_out = 0;
        rtl->eval();

        auto clock = [&]() {
            rtl->div_out = 1; rtl->eval();
            rtl->div_out = 0; rtl->eval();
            return static_cast<int>(rtl->p);
        };
        for (int k = 0; k < 4; ++k) clock();
        rtl->rst_n = 1;
        for (int k = 0; k < 4; ++k) clock();
        char label[64];

        // Running, stopped for 20 edges, running again
        auto enabled = [](int k) { return k < 400 || k >= 420; };
        std::vector<int> from_rtl;
        for (int k = 0; k < 500; ++k) {
            rtl->enable = enabled(k);
            from_rtl.push_back(clock());
        }

        vt::Codes codes;
        vt::FixedCodes copy(codes, nint, frac, true);
        std::vector<int> from_copy;
        for (int k = 0; k < 500; ++k) {
            copy.set_modulate(enabled(k));
            copy.div_clock(true);
            copy.div_clock(false);
            from_copy.push_back(copy.codes().p);
        }

        // The unpipelined values follow the enable edge and kMashLatency more
        bool same = from_rtl == from_copy;
        vt::Mash111 core;
        bool delayed = true;
        for (int k = 0; k <= vt::kMashLatency; ++k) delayed = delayed && from_rtl[k] == nint;
        for (int k = vt::kMashLatency + 1; k < 400; ++k) delayed = delayed && from_rtl[k] == core.step(nint, frac);
        std::snprintf(label, sizeof label, "mash RTL is the unpipelined form delayed, F = %u", frac);
        check(delayed, label, delayed, 1);
        long sum = 0;
        for (int k = 0; k < 400; ++k) sum += from_copy[k];
        std::snprintf(label, sizeof label, "mash copy equals RTL, F = %u", frac);
        check(same, label, same, 1);
        std::snprintf(label, sizeof label, "mash mean ratio, F = %u", frac);
        close(label, sum / 400.0, nint + frac / 1048576.0, 0.02);
        rtl->final();
    }
}

// ------------------------------------------------------------------------------
// Retarget figures
// ------------------------------------------------------------------------------

// Ref edges every period from zero and the VCO phase at each, the frequency
// stepping from before to after at step
struct SettleRecord {
    std::vector<double> ref, phase;
};

SettleRecord stepped(int edges, double period, double before, double after, double step) {
    SettleRecord record;
    for (int k = 0; k < edges; ++k) {
        double t = k * period;
        record.ref.push_back(t);
        record.phase.push_back(t < step ? before * t : before * step + after * (t - step));
    }
    return record;
}

template <typename Call>
void throws(const char* what, Call call) {
    bool thrown = false;
    try {
        call();
    } catch (const std::invalid_argument&) {
        thrown = true;
    }
    check(thrown, what, thrown, 1);
}

void retarget_tests() {
    const double period = 20e-9;
    const double target = 500e6;
    const double before = 0.96 * target;
    const double write = 100 * period;
    const double step = write + 2.51e-6;
    const double failing = 60e-6;

    // 0.1 % of a 32-period window against a 4 % step lets the window hold 0.8
    // periods before the step, and the figure is the last window end outside
    const double settled = step - write + (32 - 0.8) * period;
    for (double residual : {0.0, 7e-4, -7e-4}) {
        SettleRecord record = stepped(600, period, before, target * (1 + residual), step);
        char label[64];
        std::snprintf(label, sizeof label, "settle after a step, residual %+.2f %%", residual * 100);
        close(label, vt::settle_time(record.ref, record.phase, period, target, write, failing),
              settled, period / settled);
    }

    SettleRecord steady = stepped(600, period, target, target, step);
    check(vt::settle_time(steady.ref, steady.phase, period, target, write, failing) == 0,
          "settle of a record already on target", 0, 0);

    // an error left beyond the tolerance never settles
    for (double residual : {2e-3, -2e-3, 1.5e-3}) {
        SettleRecord record = stepped(600, period, before, target * (1 + residual), step);
        char label[64];
        std::snprintf(label, sizeof label, "no settle, residual %+.2f %%", residual * 100);
        double got = vt::settle_time(record.ref, record.phase, period, target, write, failing);
        check(got == failing, label, got, failing);
    }

    // records too short to show a settled window
    SettleRecord empty;
    double got = vt::settle_time(empty.ref, empty.phase, period, target, write, failing);
    check(got == failing, "no settle, empty record", got, failing);
    SettleRecord cut = stepped(120, period, before, target, write);
    got = vt::settle_time(cut.ref, cut.phase, period, target, write, failing);
    check(got == failing, "no settle, record ends 20 periods on", got, failing);
    SettleRecord late = stepped(300, period, before, target, 300 * period - 48 * period);
    got = vt::settle_time(late.ref, late.phase, period, target, write, failing);
    check(got == failing, "no settle, 16 settled periods at the end", got, failing);

    // garbled records
    SettleRecord garbled = stepped(600, period, before, target, step);
    garbled.phase[400] = NAN;
    throws("settle refuses a NaN phase", [&] {
        vt::settle_time(garbled.ref, garbled.phase, period, target, write, failing);
    });
    garbled.phase[400] = 0;
    garbled.phase.pop_back();
    throws("settle refuses a phase missing", [&] {
        vt::settle_time(garbled.ref, garbled.phase, period, target, write, failing);
    });

    // half-period of 800 MHz against a peak of 820 MHz, and swapped
    close("pulse ratio, peak above the target", vt::pulse_percent(800e6, 820e6), 97.5609756, 1e-8);
    close("pulse ratio, swapped", vt::pulse_percent(820e6, 800e6), 102.5, 1e-12);
    throws("pulse refuses a zero peak", [] { vt::pulse_percent(800e6, 0); });
}


// ------------------------------------------------------------------------------
// Band table: monotone cubic with the slope at VDD/2, and the loader's checks
// ------------------------------------------------------------------------------

// Ring-like band with a knee at the bottom: f = f0 (1 + a u + b u^2 + c u^3),
// u = v - VDD/2, rising over the whole window
double curved(double f0, double v) {
    double u = v - 0.9;
    return f0 * (1 + 0.30 * u + 0.10 * u * u - 0.20 * u * u * u);
}

double curved_slope(double f0) { return f0 * 0.30; }

vt::Params curved_params() {
    vt::Params p = nominal();
    p.vco.vctrl = vt::vco_levels(p.vdd);
    p.vco.freq.clear();
    p.vco.slope.clear();
    for (int band = 0; band < 16; ++band) {
        double f0 = 1.0e9 * std::pow(0.93, band);
        std::vector<double> row;
        for (double v : p.vco.vctrl) row.push_back(curved(f0, v));
        p.vco.freq.push_back(row);
        p.vco.slope.push_back(curved_slope(f0));
    }
    p.vco.slope_vctrl = p.vdd / 2;
    p.vco.pole = 80e6;
    return p;
}

std::string numbers(const std::vector<double>& values) {
    std::string text = "[";
    char item[40];
    for (size_t k = 0; k < values.size(); ++k) {
        std::snprintf(item, sizeof item, "%s%.17g", k ? ", " : "", values[k]);
        text += item;
    }
    return text + "]";
}

// Parameter file of p, with one key of the vco section left out when asked
std::string write_params(const vt::Params& p, const std::string& name, const std::string& drop) {
    std::string path = "build/model/test_" + name + ".json";
    std::string bands;
    for (size_t k = 0; k < p.vco.freq.size(); ++k) bands += (k ? ", " : "") + numbers(p.vco.freq[k]);
    char scalars[512];
    std::snprintf(scalars, sizeof scalars,
                  "\"corner\": \"test\", \"vdd\": %.17g, \"temp\": 27, \"ref_period\": %.17g,\n"
                  "\"filter\": {\"r2\": %.17g, \"c1\": %.17g, \"c2\": %.17g, \"r3\": %.17g, \"c3\": %.17g,"
                  " \"r_switch\": %.17g, \"vlo\": %.17g, \"vmid\": %.17g, \"vhi\": %.17g},\n",
                  p.vdd, p.ref_period, p.filter.r2, p.filter.c1, p.filter.c2, p.filter.r3,
                  p.filter.c3, p.filter.r_switch, p.filter.vlo, p.filter.vmid, p.filter.vhi);
    std::vector<std::pair<std::string, std::string>> vco = {
        {"vctrl", numbers(p.vco.vctrl)}, {"freq", "[" + bands + "]"},
        {"slope_vctrl", std::to_string(p.vco.slope_vctrl)}, {"slope", numbers(p.vco.slope)},
        {"pole_hz", std::to_string(p.vco.pole)}};
    if (!p.vco.settle_s.empty() || !p.vco.settle_error.empty()) {
        vco.push_back({"settle_s", numbers(p.vco.settle_s)});
        vco.push_back({"settle_error", numbers(p.vco.settle_error)});
    }
    std::string vco_text;
    for (const auto& [key, value] : vco)
        if (key != drop) vco_text += (vco_text.empty() ? "" : ", ") + ("\"" + key + "\": " + value);
    char pump[384];
    std::snprintf(pump, sizeof pump, "\"both_on\": %.17g, \"both_on_cal\": %.17g, \"fixed_charge\": 0, "
                  "\"fixed_charge_cal\": 0", p.pump.both_on, p.pump.both_on_cal);
    for (const char* key : {"early_lead_ref", "early_lead_fb"}) {
        if (drop == key) continue;
        double value = std::string(key) == "early_lead_ref" ? p.pump.early_lead_ref : p.pump.early_lead_fb;
        std::snprintf(pump + std::strlen(pump), sizeof pump - std::strlen(pump), ", \"%s\": %.17g", key, value);
    }
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file) throw std::runtime_error("cannot write " + path);
    std::fprintf(file, "{%s\"vco\": {%s},\n\"pump\": {\"i_up\": %s, \"i_dn\": %s, \"trim_ratio\": %s, "
                 "\"v_points\": %s, \"up_scale\": %s, \"dn_scale\": %s, %s},\n\"divider\": {\"delay\": %s}}\n",
                 scalars, vco_text.c_str(), numbers(p.pump.i_up).c_str(), numbers(p.pump.i_dn).c_str(),
                 numbers(p.pump.trim_ratio).c_str(), numbers(p.pump.v_points).c_str(),
                 numbers(p.pump.up_scale).c_str(), numbers(p.pump.dn_scale).c_str(), pump,
                 numbers(p.divider.delay).c_str());
    std::fclose(file);
    return path;
}

bool loads(const std::string& path, std::string* reason) {
    try {
        vt::load_params(path);
    } catch (const std::exception& error) {
        if (reason) *reason = error.what();
        return false;
    }
    return true;
}

void refused(const char* what, const vt::Params& p, const std::string& name, const std::string& drop = "") {
    std::string reason;
    bool ok = loads(write_params(p, name, drop), &reason);
    check(!ok, what, ok, 0);
    if (!ok) std::printf("     (%s)\n", reason.c_str());
}

void band_table_tests() {
    vt::Params p = curved_params();
    vt::Vco vco(p.vco);

    // the measured slope at VDD/2, the points themselves, and monotone between
    for (int band : {0, 9, 15}) {
        double f0 = 1.0e9 * std::pow(0.93, band);
        char label[64];
        std::snprintf(label, sizeof label, "curve gain at VDD/2 is the slope, band %d", band);
        close(label, vco.gain(band, 0.9), curved_slope(f0), 1e-12);
        double worst = 0;
        for (double v : p.vco.vctrl) worst = std::max(worst, std::fabs(vco.frequency(band, v) / curved(f0, v) - 1));
        std::snprintf(label, sizeof label, "curve through the five points, band %d", band);
        check(worst < 1e-14, label, worst, 0);
        double fall = 0, previous = vco.frequency(band, 0.3);
        for (int k = 1; k <= 1200; ++k) {
            double f = vco.frequency(band, 0.3 + k * 1e-3);
            fall = std::max(fall, previous - f);
            previous = f;
        }
        std::snprintf(label, sizeof label, "curve rises from 0.3 to 1.5 V, band %d", band);
        check(fall <= 0, label, fall, 0);
        // against the cubic it came from, between the points
        double miss = 0;
        for (double v = 0.45; v <= 1.35; v += 0.01) miss = std::max(miss, std::fabs(vco.frequency(band, v) / curved(f0, v) - 1));
        std::snprintf(label, sizeof label, "curve within 0.5 %% of the band, band %d", band);
        check(miss < 5e-3, label, miss, 0);
    }

    // straight lines through the points would give the secant, well off the slope
    double secant = (p.vco.freq[9][3] - p.vco.freq[9][1]) / (p.vco.vctrl[3] - p.vco.vctrl[1]);
    check(std::fabs(secant / p.vco.slope[9] - 1) > 0.05, "table's secant differs from its slope", secant,
          p.vco.slope[9]);

    // the loader takes the good table
    std::string reason;
    bool ok = loads(write_params(p, "curved"), &reason);
    check(ok, ("loader takes the curved table " + reason).c_str(), ok, 1);

    // a fall within 0.05 % passes, beyond it fails, in either segment order
    vt::Params flat = p;
    flat.vco.freq[4][1] = flat.vco.freq[4][0] * (1 - 4e-4);
    check(loads(write_params(flat, "fall_small")), "loader takes a fall of 0.04 %", 1, 1);
    vt::Params falling = p;
    falling.vco.freq[4][1] = falling.vco.freq[4][0] * (1 - 6e-4);
    refused("loader refuses a fall of 0.06 % at the bottom", falling, "fall_bottom");
    vt::Params top = p;
    top.vco.freq[11][4] = top.vco.freq[11][3] * (1 - 6e-4);
    refused("loader refuses a fall of 0.06 % at the top", top, "fall_top");
    vt::Params still = p;
    still.vco.freq[7][3] = still.vco.freq[7][2];
    refused("loader refuses a band flat from VDD/2 to 3 VDD/4", still, "flat_middle");

    // slope off the curve, slope missing, levels missing or moved
    vt::Params steep = p;
    steep.vco.slope[3] *= 4;
    refused("loader refuses a slope no monotone cubic holds", steep, "steep");
    refused("loader refuses a table without slopes", p, "no_slope", "slope");
    vt::Params short_slope = p;
    short_slope.vco.slope.pop_back();
    refused("loader refuses 15 slopes", short_slope, "short_slope");
    vt::Params three = p;
    three.vco.vctrl = {0.4, 0.9, 1.4};
    for (auto& row : three.vco.freq) row = {row[0], row[2], row[4]};
    refused("loader refuses a three-level table", three, "three_levels");
    vt::Params moved = p;
    moved.vco.vctrl[1] = 0.65;
    refused("loader refuses a level away from VDD/4", moved, "moved_level");
    vt::Params ragged = p;
    ragged.vco.freq[5].pop_back();
    refused("loader refuses a band of four points", ragged, "ragged");
    refused("loader refuses a table without the pole", p, "no_pole", "pole_hz");
    vt::Params slow = p;
    slow.vco.pole = 0;
    refused("loader refuses a pole of zero", slow, "zero_pole");
}

// ------------------------------------------------------------------------------
// Tuning pole against closed form
// ------------------------------------------------------------------------------

// vctrl relaxes from v0 to vc through R3 C3 alone (tau3) and the ring follows
// through its pole (taup), so with a straight band the phase is
// f(vc) t + K (v0 - vc) [tau3^2 (1 - e^-t/tau3) - taup^2 (1 - e^-t/taup)] / (tau3 - taup)
void tuning_pole_tests() {
    vt::Params p = nominal();
    p.filter.c1 = 1.0;
    p.filter.c2 = 1.0;
    const int nint = 10;
    vt::Codes codes;
    codes.en = true;
    codes.band = 3;
    codes.preset = false;
    codes.pump_en = false;
    codes.p = nint;
    const double f = 1.0e9 * std::pow(0.93, 3), gain = 0.4 * f;
    const double v0 = 1.3, vc = 0.5, tau3 = p.filter.r3 * p.filter.c3;

    for (double pole : {20e6, 60e6}) {
        vt::Params lagged = p;
        lagged.vco.pole = pole;
        const double taup = 1 / (2 * M_PI * pole), f_end = f + gain * (vc - 0.9);
        auto phase = [&](double t) {
            return f_end * t + gain * (v0 - vc) *
                   (tau3 * tau3 * (1 - std::exp(-t / tau3)) - taup * taup * (1 - std::exp(-t / taup))) /
                   (tau3 - taup);
        };
        vt::Loop loop(lagged, std::make_unique<vt::FixedCodes>(codes, nint, 0, false));
        loop.set_filter(vc, vc, v0);
        loop.run_until(300e-9);
        double worst = 0;
        int count = 0;
        for (double edge : loop.edges().div) {
            double low = 0, high = 300e-9, target = nint * (++count);
            for (int k = 0; k < 200; ++k) {
                double mid = 0.5 * (low + high);
                (phase(mid) < target ? low : high) = mid;
            }
            worst = std::max(worst, std::fabs(edge - 0.3e-9 - low));
        }
        char label[64];
        std::snprintf(label, sizeof label, "edges behind a %.0f MHz pole, worst error (s)", pole / 1e6);
        check(worst < 1e-12 && count > 10, label, worst, 0);

        // the lag is worth a lasting phase of K dv taup against a ring without
        // it, here a gain as the ring falls behind vctrl
        vt::Loop quick(p, std::make_unique<vt::FixedCodes>(codes, nint, 0, false));
        quick.set_filter(vc, vc, v0);
        quick.run_until(300e-9);
        double lead = loop.vco_phase() - quick.vco_phase();
        std::snprintf(label, sizeof label, "phase lost to a %.0f MHz pole (cycles)", pole / 1e6);
        close(label, lead, gain * (v0 - vc) * taup, 2e-3);
    }
}

// ------------------------------------------------------------------------------
// Fixed-bias settling after en
// ------------------------------------------------------------------------------

// Loop at a fixed vctrl, pump off, with en raised at the first ref edge (20 ns)
struct EnLoop {
    vt::Loop          loop;
    vt::FixedCodes*   fixed;
    static constexpr double kEn = 20e-9;

    explicit EnLoop(const vt::Params& p, vt::Codes start)
        : loop(p, std::make_unique<vt::FixedCodes>(start, start.p, 0, false)),
          fixed(static_cast<vt::FixedCodes*>(&loop.controller())) {
        loop.set_filter(0.9, 0.9, 0.9);
        loop.run_until(10e-9);
        start.en = true;
        fixed->set(start);
    }
};

void settle_tests() {
    vt::Params p = nominal();
    vt::Codes start;
    start.en = false;
    start.band = 3;
    start.preset = false;
    start.pump_en = false;
    start.p = 10;
    const double f = 1.0e9 * std::pow(0.93, 3);

    // scale on its own: held, linear, past the end, before en
    vt::Params ramp = p;
    ramp.vco.settle_s = {0.2e-6, 0.6e-6, 1.0e-6};
    ramp.vco.settle_error = {-0.04, -0.02, -0.02};
    vt::Vco curve(ramp.vco);
    close("settle scale held before the first point", curve.settle_scale(0.1e-6), 0.96, 1e-12);
    close("settle scale midway along a segment", curve.settle_scale(0.4e-6), 0.97, 1e-12);
    close("settle scale at the last point", curve.settle_scale(1.0e-6), 0.98, 1e-12);
    close("settle scale past the last point", curve.settle_scale(1.5e-6), 1.0, 0);
    close("settle scale before en", curve.settle_scale(-1e-9), 1.0, 0);
    close("settle slope along a segment (1/s)", curve.settle_slope(0.4e-6), 0.02 / 0.4e-6, 1e-12);
    close("settle slope where held", curve.settle_slope(0.1e-6) + 1, 1.0, 0);

    // a step of -2 % that ends 1 us after en, through the loop
    vt::Params step = p;
    step.vco.settle_s = {0.3e-6, 1.0e-6};
    step.vco.settle_error = {-0.02, -0.02};
    EnLoop stepped(step, start);
    vt::Loop& loop = stepped.loop;
    check(loop.frequency() == 0 && loop.vco_phase() == 0, "no frequency before en", loop.frequency(), 0);
    loop.run_until(EnLoop::kEn + 0.5e-6);
    close("frequency inside the step", loop.frequency(), 0.98 * f, 1e-12);
    close("phase inside the step (cycles)", loop.vco_phase(), 0.98 * f * 0.5e-6, 1e-9);
    loop.run_until(EnLoop::kEn + 1.5e-6);
    close("frequency after the step", loop.frequency(), f, 1e-12);
    close("phase after the step (cycles)", loop.vco_phase(), f * (0.98 * 1.0e-6 + 0.5e-6), 1e-9);

    // the ramp through the loop: the phase integrates the linear segment
    EnLoop ramped(ramp, start);
    ramped.loop.run_until(EnLoop::kEn + 0.6e-6);
    close("phase over held and linear parts (cycles)", ramped.loop.vco_phase(),
          f * (0.96 * 0.2e-6 + 0.97 * 0.4e-6), 1e-9);
    close("frequency at the segment's end", ramped.loop.frequency(), 0.98 * f, 1e-12);

    // a loop built with en high is taken as settled
    vt::Codes running = start;
    running.en = true;
    vt::Loop settled(step, std::make_unique<vt::FixedCodes>(running, 10, 0, false));
    settled.set_filter(0.9, 0.9, 0.9);
    settled.run_until(0.5e-6);
    close("loop built with en high has no settling", settled.frequency(), f, 1e-12);

    // loader: the good curve, no curve, and garbled ones
    vt::Params good = curved_params();
    good.vco.settle_s = {0.2e-6, 0.5e-6, 1.0e-6, 5.0e-6};
    good.vco.settle_error = {-0.01, 0.002, -0.0004, 0.0};
    std::string reason;
    bool ok = loads(write_params(good, "settle_good"), &reason);
    check(ok, ("loader takes a settling curve " + reason).c_str(), ok, 1);
    vt::Params none = curved_params();
    ok = loads(write_params(none, "settle_none"), &reason);
    check(ok, "loader takes a file without the curve", ok, 1);
    if (ok) {
        vt::Vco plain(vt::load_params(write_params(none, "settle_none")).vco);
        close("no curve reads as settled", plain.settle_scale(0.2e-6), 1.0, 0);
    }

    vt::Params falling = good;
    falling.vco.settle_s[2] = 0.4e-6;
    refused("loader refuses settling times that fall", falling, "settle_falling");
    vt::Params repeated = good;
    repeated.vco.settle_s[2] = repeated.vco.settle_s[1];
    refused("loader refuses a repeated settling time", repeated, "settle_repeated");
    vt::Params negative = good;
    negative.vco.settle_s[0] = -0.2e-6;
    refused("loader refuses a settling time before en", negative, "settle_negative");
    vt::Params ragged = good;
    ragged.vco.settle_error.pop_back();
    refused("loader refuses times and errors of two lengths", ragged, "settle_ragged");
    refused("loader refuses times without errors", good, "settle_no_errors", "settle_error");
    vt::Params longer = good;
    longer.vco.settle_s.clear();
    longer.vco.settle_error.clear();
    for (int k = 1; k <= 21; ++k) {
        longer.vco.settle_s.push_back(k * 0.25e-6);
        longer.vco.settle_error.push_back(0.0);
    }
    refused("loader refuses a curve of 21 points", longer, "settle_long");
    longer.vco.settle_s.pop_back();
    longer.vco.settle_error.pop_back();
    check(loads(write_params(longer, "settle_twenty")), "loader takes a curve of 20 points", 1, 1);

    // an error too large for a double reads as infinite
    std::string path = write_params(good, "settle_infinite");
    {
        std::FILE* file = std::fopen(path.c_str(), "r");
        std::string text;
        for (int c; file && (c = std::fgetc(file)) != EOF;) text += static_cast<char>(c);
        if (file) std::fclose(file);
        size_t at = text.find("\"settle_error\": [");
        if (at != std::string::npos) text.insert(text.find('[', at) + 1, "1e999, ");
        size_t times = text.find("\"settle_s\": [");
        if (times != std::string::npos) text.insert(text.find('[', times) + 1, "0.1e-6, ");
        file = std::fopen(path.c_str(), "w");
        if (file) { std::fputs(text.c_str(), file); std::fclose(file); }
    }
    ok = loads(path, &reason);
    check(!ok, "loader refuses an infinite settling error", ok, 0);
    if (!ok) std::printf("     (%s)\n", reason.c_str());
    vt::Params garbled = good;
    garbled.vco.settle_error[1] = NAN;
    bool thrown = false;
    try { vt::check_params(garbled); } catch (const std::exception&) { thrown = true; }
    check(thrown, "checks refuse a NaN settling error", thrown, 1);
}

}  // namespace

int main() {
    filter_tests();
    crossing_tests();
    arbiter_tests();
    pump_tests();
    mash_tests();
    retarget_tests();
    band_table_tests();
    tuning_pole_tests();
    settle_tests();
    std::printf("%d failed\n", failures);
    return failures == 0 ? 0 : 1;
}
