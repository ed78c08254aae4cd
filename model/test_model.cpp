// ------------------------------------------------------------------------------
// test_model.cpp : closed-form checks of the loop model
// ------------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <memory>
#include <stdexcept>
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

}  // namespace

int main() {
    filter_tests();
    crossing_tests();
    pump_tests();
    mash_tests();
    retarget_tests();
    std::printf("%d failed\n", failures);
    return failures == 0 ? 0 : 1;
}
