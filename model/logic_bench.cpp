// ------------------------------------------------------------------------------
// logic_bench.cpp : self-checking cases of vt_ctrl around the loop model
// ------------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <deque>
#include <functional>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "loop.hpp"
#include "params.hpp"
#include "pfdcp.hpp"
#include "scenario.hpp"

using namespace vt;

namespace {

// ------------------------------------------------------------------------------
// Limits of the checks
// ------------------------------------------------------------------------------

constexpr double kLockLimit     = 40e-6;    // cold start, from the enable write
constexpr double kSettleLimit   = 10e-6;    // retarget, from the write
constexpr double kFreqTolerance = 1e-3;     // 32-period average against N fref
constexpr double kPulseMin      = 0.90;     // shortest half-period over the higher target's
constexpr double kHoldTime      = 10e-6;    // lock must hold this long once declared

// Settled phase at a lock declaration, the rule of tools/lockcheck.py
constexpr int    kWindow        = 32;
constexpr double kWindowLimit   = 0.5e-9;
constexpr double kWindowMove    = 0.35e-9;
constexpr int    kSlipGuard     = 64;

constexpr int kStateTrim   = 4;
constexpr int kStateRamp   = 5;
constexpr int kStateLocked = 6;
constexpr int kStateFailed = 7;
constexpr int kCauseBand   = 2;
constexpr int kCauseTrim   = 5;
constexpr int kCauseLock   = 6;

// Retarget guard of vt_seq, DriftMargin / 256 at each end of the band's range
constexpr int kDriftMargin = 21;

// Ends of the band's range from COUNTS, each count at the middle of its unit,
// in 1/256 of the ratio as vt_seq forms them
int range_256(uint32_t count, int nint) { return static_cast<int>(2 * count + 1) * nint; }

// Oscillator frequency of a band at a control voltage, from the parameter table
double band_frequency(const Params& params, int band, double v) {
    return Vco(params.vco).frequency(band, v);
}

// Icp Kvco / N over its nominal 20 uA times 16.5 MHz/V
double loop_gain(const Params& params, const Codes& codes, double ratio) {
    const auto& filter = params.filter;
    double kvco = (band_frequency(params, codes.band, filter.vhi) -
                   band_frequency(params, codes.band, filter.vlo)) / (filter.vhi - filter.vlo);
    size_t icp = static_cast<size_t>(codes.icp);
    double current = 0.5 * (params.pump.i_up.at(icp) + params.pump.i_dn.at(icp));
    return current * kvco / ratio / (20e-6 * 16.5e6);
}

// Net charge of a detector cycle at zero phase with cal low, the charge that
// sets the static phase error in lock
double static_charge(const Params& params, int icp, int trim, double cpout) {
    Pfdcp pump(params.pump);
    return (pump.up_current(icp, trim, cpout) - pump.dn_current(icp, cpout)) * params.pump.both_on +
           params.pump.fixed_charge;
}

// Code whose static charge is smallest, and the fractional code of zero charge
// (below 0 or above 15 where no code pair brackets it)
struct Balance {
    int    nearest = 0;
    double code    = 0;
};

Balance balance(const Params& params, int icp, double cpout) {
    Balance result;
    double smallest = 1e9;
    for (int code = 0; code < 16; ++code) {
        double charge = std::fabs(static_charge(params, icp, code, cpout));
        if (charge < smallest) { smallest = charge; result.nearest = code; }
    }
    double low = static_charge(params, icp, 0, cpout), high = static_charge(params, icp, 15, cpout);
    result.code = low > 0 ? -1 : high < 0 ? 16 : 0;
    for (int code = 0; code < 15; ++code) {
        double below = static_charge(params, icp, code, cpout);
        double above = static_charge(params, icp, code + 1, cpout);
        if (below <= 0 && above > 0) result.code = code + below / (below - above);
    }
    return result;
}

struct Status {
    int  state = 0, cause = 0;
    bool locked = false, lost = false, fail = false, pending = false, ramping = false;
};

Status decode(uint32_t word) {
    Status status;
    status.state   = word & 7;
    status.locked  = (word >> 4) & 1;
    status.lost    = (word >> 5) & 1;
    status.fail    = (word >> 6) & 1;
    status.cause   = (word >> 8) & 7;
    status.pending = (word >> 11) & 1;
    status.ramping = (word >> 12) & 1;
    return status;
}

// vt_ctrl with its pump enable forced low on demand, while the logic still
// believes the pump is on
class HeldPump : public Controller {
public:
    explicit HeldPump(std::unique_ptr<Controller> inner) : inner_(std::move(inner)) {}

    void hold(bool on) { held_ = on; }

    void reset(bool asserted) override { inner_->reset(asserted); }
    void ref_clock(bool level) override { inner_->ref_clock(level); }
    void div_clock(bool level) override { inner_->div_clock(level); }
    void set_early(bool early) override { inner_->set_early(early); }
    Codes codes() const override {
        Codes codes = inner_->codes();
        if (held_) codes.pump_en = false;
        return codes;
    }
    void apb_drive(bool sel, bool enable, bool write, uint8_t address, uint32_t data) override {
        inner_->apb_drive(sel, enable, write, address, data);
    }
    bool apb_ready() const override { return inner_->apb_ready(); }
    bool apb_error() const override { return inner_->apb_error(); }
    uint32_t apb_rdata() const override { return inner_->apb_rdata(); }

private:
    std::unique_ptr<Controller> inner_;
    bool held_ = false;
};

// ------------------------------------------------------------------------------
// One case: the loop, a monitor of every reference period and its misses
// ------------------------------------------------------------------------------

class Case {
public:
    Case(const std::string& name, const Params& params,
         std::unique_ptr<Controller> controller = make_vt_ctrl())
        : name_(name), params_(params), loop_(params, std::move(controller)),
          period_(params.ref_period) {
        loop_.run_until(20 * period_);
    }

    Loop& loop() { return loop_; }
    double period() const { return period_; }

    void check(bool condition, const std::string& miss) {
        if (!condition) misses_.push_back(miss);
    }

    // One reference period, with the lock declaration checked against the phase
    void step() {
        loop_.run_until(loop_.time() + period_);
        Codes codes = loop_.codes();
        record_errors();
        if (codes.locked && !locked_) {
            ++declarations_;
            std::string why = unsettled(&declared_means_);
            if (!why.empty())
                check(false, "lock declared at " + us(loop_.time()) + " before the phase settled (" + why + ")");
        }
        if (!codes.locked && locked_) ++drops_;
        if (codes.preset && !preset_) ++presets_;
        if (codes.cal && codes.p != last_p_ && cal_) ++trim_p_changes_;
        if (!codes.cal && cal_) cal_drop_vctrl_ = loop_.vctrl();
        locked_ = codes.locked;
        preset_ = codes.preset;
        cal_    = codes.cal;
        last_p_ = codes.p;
    }

    void run_for(double time) {
        double end = loop_.time() + time;
        while (loop_.time() < end - 0.5 * period_) step();
    }

    // Runs until the condition or the limit, and returns the time taken or -1
    double run_until(const std::function<bool()>& condition, double limit) {
        double start = loop_.time();
        while (loop_.time() - start < limit) {
            step();
            if (condition()) return loop_.time() - start;
        }
        return -1;
    }

    Status status() { return decode(loop_.apb_read(kStatus)); }

    // Enable with the ratio written first; returns the lock time from the enable write
    double cold_start(double ratio, uint32_t ctrl = 0x3) {
        check(!loop_.apb_write(kRatio, ratio_word(ratio)), "RATIO write refused");
        check(!loop_.apb_write(kCtrl, ctrl), "CTRL write refused");
        enable_time_ = loop_.time();
        return run_until([&] { return loop_.codes().locked || loop_.codes().fail; }, 60e-6);
    }

    // Output frequency over the last 32 reference periods
    double mean_frequency() const {
        const auto& phase = loop_.edges().phase_at_ref;
        if (phase.size() < kWindow + 1) return 0;
        size_t last = phase.size() - 1;
        return (phase[last] - phase[last - kWindow]) / (kWindow * period_);
    }

    // Settling of a retarget: time from now until the 32-period average stays
    // within tolerance of the target through the hold time, or -1
    double settle(double ratio, double limit) {
        double target = ratio / period_;
        double start = loop_.time(), inside_since = -1;
        while (loop_.time() - start < limit + kHoldTime) {
            step();
            bool inside = std::fabs(mean_frequency() / target - 1) <= kFreqTolerance;
            if (inside && inside_since < 0) inside_since = loop_.time() - start;
            if (!inside) inside_since = -1;
            if (inside_since >= 0 && loop_.time() - start - inside_since >= kHoldTime) break;
        }
        return inside_since;
    }

    // Checks of a loop that should be locked at the ratio
    void check_locked_at(double ratio, const std::string& when) {
        Status status = this->status();
        check(status.state == kStateLocked, when + ": state " + std::to_string(status.state) + ", not LOCKED");
        check(status.locked && loop_.codes().locked, when + ": lock not declared");
        check(!status.fail, when + ": failure flag set");
        double error = mean_frequency() * period_ / ratio - 1;
        char text[96];
        std::snprintf(text, sizeof text, "%s: frequency off by %.3f %%", when.c_str(), 100 * error);
        check(std::fabs(error) <= kFreqTolerance, text);
    }

    // The loop open at the preset with the failure flag, as FAILED must leave it
    void check_failed(int cause, const std::string& when) {
        Status status = this->status();
        Codes codes = loop_.codes();
        check(status.state == kStateFailed, when + ": state " + std::to_string(status.state) + ", not FAILED");
        check(status.fail && codes.fail, when + ": failure flag not set");
        check(status.cause == cause, when + ": cause " + std::to_string(status.cause) +
                                         ", expected " + std::to_string(cause));
        check(!codes.pump_en, when + ": pump left on");
        check(codes.preset, when + ": preset off, loop not opened");
        check(!codes.cal, when + ": cal left high");
        check(!codes.locked && !status.locked, when + ": lock declared");
    }

    // div_out edges less reference edges up to the middle of the last period,
    // which moves by one for each slipped cycle
    int edge_balance() const {
        const auto& div = loop_.edges().div;
        const auto& ref = loop_.edges().ref;
        if (ref.empty()) return 0;
        double mark = ref.back() - 0.5 * period_;
        long divs = std::upper_bound(div.begin(), div.end(), mark) - div.begin();
        long refs = std::upper_bound(ref.begin(), ref.end(), mark) - ref.begin();
        return static_cast<int>(divs - refs);
    }

    const std::string& declared_means() const { return declared_means_; }
    int drops() const { return drops_; }
    int presets() const { return presets_; }
    int declarations() const { return declarations_; }
    int trim_p_changes() const { return trim_p_changes_; }
    double cal_drop_vctrl() const { return cal_drop_vctrl_; }
    double enable_time() const { return enable_time_; }

    bool report() const {
        if (misses_.empty()) {
            std::printf("case %s: pass\n", name_.c_str());
        } else {
            std::printf("case %s: FAIL", name_.c_str());
            for (size_t i = 0; i < misses_.size(); ++i)
                std::printf("%s%s", i ? "; " : " (", misses_[i].c_str());
            std::printf(")\n");
        }
        return misses_.empty();
    }

    static std::string us(double time) {
        char text[32];
        std::snprintf(text, sizeof text, "%.2f us", time * 1e6);
        return text;
    }

private:
    // Error of every new div_out edge against the nearest reference edge. Each
    // edge is taken once, since sampling the last error once a period would
    // drop or repeat edges as the modulator moves them across the sample.
    void record_errors() {
        const auto& div = loop_.edges().div;
        const auto& ref = loop_.edges().ref;
        if (ref.empty()) return;
        for (; div_seen_ < div.size(); ++div_seen_) {
            double t = div[div_seen_];
            double nearest = ref.front() + std::round((t - ref.front()) / period_) * period_;
            errors_.push_back(t - nearest);
            if (errors_.size() > 4 * kWindow) errors_.pop_front();
        }
    }

    // Empty when the last windows meet the lock rule, else the reason
    std::string unsettled(std::string* means) const {
        if (errors_.size() < 2 * kWindow) return "fewer than 64 cycles recorded";
        double sums[2] = {0, 0};
        size_t base = errors_.size() - 2 * kWindow;
        for (int k = 0; k < 2 * kWindow; ++k) sums[k / kWindow] += errors_[base + k];
        double first = sums[0] / kWindow, second = sums[1] / kWindow;
        char text[128];
        std::snprintf(text, sizeof text, "%.2f and %.2f ns", first * 1e9, second * 1e9);
        *means = text;
        if (std::fabs(first) > kWindowLimit || std::fabs(second) > kWindowLimit) {
            std::snprintf(text, sizeof text, "window means %.2f and %.2f ns", first * 1e9, second * 1e9);
            return text;
        }
        if (std::fabs(second - first) > kWindowMove) {
            std::snprintf(text, sizeof text, "window mean moved by %.2f ns", (second - first) * 1e9);
            return text;
        }

        // Slip: div_out edges between mid-period marks over the guard must match
        const auto& div = loop_.edges().div;
        const auto& ref = loop_.edges().ref;
        if (ref.size() < kSlipGuard + 2) return "too few reference edges";
        double end   = ref.back() - 0.5 * period_;
        double start = end - kSlipGuard * period_;
        long count = std::count_if(div.begin(), div.end(),
                                   [&](double t) { return t > start && t <= end; });
        if (count != kSlipGuard) {
            std::snprintf(text, sizeof text, "%ld div_out edges in %d periods", count, kSlipGuard);
            return text;
        }
        return "";
    }

    std::string       name_;
    Params            params_;
    Loop              loop_;
    double            period_;
    std::deque<double> errors_;
    size_t            div_seen_ = 0;
    std::string       declared_means_;
    std::vector<std::string> misses_;
    bool   locked_ = false, preset_ = true, cal_ = false;
    int    last_p_ = 0;
    int    drops_ = 0, presets_ = 0, declarations_ = 0, trim_p_changes_ = 0;
    double enable_time_ = 0;
    double cal_drop_vctrl_ = -1;
};

// ------------------------------------------------------------------------------
// Cases
// ------------------------------------------------------------------------------

// Cold start: lock within the limit, settled, at the right frequency, held
bool cold_start(const Params& params, const std::string& name, double ratio) {
    Case test(name, params);
    double time = test.cold_start(ratio);
    test.check(time >= 0 && test.loop().codes().locked,
               "no lock within 60 us" + std::string(test.loop().codes().fail ? ", failure flag set" : ""));
    if (time >= 0) test.check(time <= kLockLimit, "lock took " + Case::us(time));

    test.run_for(5e-6);
    test.check_locked_at(ratio, "5 us after lock");

    uint32_t counts = test.loop().apb_read(kCounts);
    int nint = static_cast<int>(std::floor(ratio));
    double low  = range_256(counts & 0xFFFF, nint) / 256.0;
    double high = range_256(counts >> 16, nint) / 256.0;
    test.check(low <= ratio && ratio <= high, "ratio outside the band's counted range");
    int trim = (test.loop().apb_read(kCodes) >> 4) & 15;
    test.check(trim > 0 && trim < 15, "trim at an end code");
    double gain = loop_gain(params, test.loop().codes(), ratio);
    test.check(std::fabs(gain - 1) <= 0.3, "Icp Kvco/N at " + std::to_string(gain) + " of nominal");

    test.run_for(kHoldTime);
    test.check(test.drops() == 0, "lock dropped after declaration");
    test.check(test.presets() == 0, "BAND rerun after lock");
    std::printf("  %s: lock %.2f us, band %d, trim %d, icp %d, loop gain %.2f of nominal, "
                "window means at lock %s\n", name.c_str(), time * 1e6, test.loop().codes().band, trim,
                test.loop().codes().icp, gain, test.declared_means().c_str());
    return test.report();
}

// Retarget by +4 % across an integer, without relock or short pulse
bool retarget_cross(const Params& params) {
    const double start = 12.9, target = start * 1.04;
    Case test("retarget_plus4_cross_integer", params);
    test.check(std::floor(start) != std::floor(target), "case ratios do not cross an integer");
    test.check(test.cold_start(start) >= 0, "no lock before the retarget");
    test.run_for(5e-6);

    test.loop().clear_peak();
    test.check(!test.loop().apb_write(kRatio, ratio_word(target)), "RATIO write refused");
    double time = test.settle(target, kSettleLimit);
    test.check(time >= 0 && time <= kSettleLimit,
               time < 0 ? "never settled within 0.1 %" : "settled after " + Case::us(time));
    double pulse = target / (test.loop().peak_frequency() * test.period());
    test.check(pulse >= kPulseMin, "shortest half-period " + std::to_string(100 * pulse) + " % of the target's");
    test.check(test.drops() == 0, "lock dropped during the retarget");
    test.check(test.presets() == 0, "BAND rerun by a retarget inside the band");
    Status status = test.status();
    test.check(!status.lost, "STATUS.lost set");
    test.check_locked_at(target, "after the retarget");
    std::printf("  retarget %.4f to %.4f: settled in %.2f us, half-period %.1f %%\n", start, target,
                time * 1e6, 100 * pulse);
    return test.report();
}

// Back-to-back writes of 3 % each way, the second of each pair written while
// the first ramps. Each write is judged against the retarget window that BAND
// left (COUNTS at the Nint of the ratio BAND ran at, less 21/256 at each end),
// never against the previous write. With centre set, the pairs start from the
// middle of the window.
bool chained_retargets(const Params& params, const std::string& name, bool centre) {
    const double start = 12.3;
    Case test(name, params);
    test.check(test.cold_start(start) >= 0, "no lock before the retargets");
    test.run_for(5e-6);

    double band_ratio = start, low = 0, high = 0;
    auto refresh = [&] {
        uint32_t counts = test.loop().apb_read(kCounts);
        int nint = static_cast<int>(std::floor(band_ratio));
        low  = range_256(counts & 0xFFFF, nint) / 256.0 * (256 + kDriftMargin) / 256;
        high = range_256(counts >> 16, nint) / 256.0 * (256 - kDriftMargin) / 256;
    };
    auto inside = [&](double ratio) {
        test.check(std::fabs(ratio / low - 1) > 2e-3 && std::fabs(ratio / high - 1) > 2e-3,
                   "a target within 0.2 % of a window end, so the case cannot judge it");
        return ratio >= low && ratio <= high;
    };
    refresh();

    double base = centre ? std::sqrt(low * high) : start;
    if (centre) {
        test.check(!test.loop().apb_write(kRatio, ratio_word(base)), "RATIO write refused");
        test.check(test.settle(base, kSettleLimit) >= 0, "move to the window centre not settled");
    }
    const std::vector<double> targets = {base * 1.03, base * 1.03 * 1.03, base * 1.03, base};

    for (size_t k = 0; k < targets.size(); k += 2) {
        std::string pair = "pair " + std::to_string(k / 2 + 1);
        double first = targets[k], second = targets[k + 1];
        int presets = test.presets();
        test.loop().clear_peak();
        test.check(!test.loop().apb_write(kRatio, ratio_word(first)), "RATIO write refused");
        test.run_for(0.2e-6);

        if (inside(first)) {
            test.check(test.status().ramping, pair + ": no ramp after a first write inside the window");
            test.check(!test.loop().apb_write(kRatio, ratio_word(second)), "RATIO write refused");
            test.check(test.status().pending, pair + ": second write not held while the ramp runs");
            bool rerun = !inside(second);
            double limit = rerun ? 60e-6 : kSettleLimit;
            double time = test.settle(second, limit);
            test.check(time >= 0 && time <= limit, pair + ": not settled at the second target");
            test.check(test.presets() == presets + (rerun ? 1 : 0),
                       pair + (rerun ? ": BAND not rerun for a second write outside the window"
                                     : ": BAND rerun for writes inside the window"));
            if (!rerun) {
                double higher = std::max({first, second, k ? targets[k - 1] : base});
                double pulse = higher / (test.loop().peak_frequency() * test.period());
                test.check(pulse >= kPulseMin, pair + ": short half-period");
            } else {
                band_ratio = second;
            }
        } else {
            test.check(test.presets() > presets, pair + ": first write outside the window did not rerun BAND");
            test.check(!test.loop().apb_write(kRatio, ratio_word(second)), "RATIO write refused");
            double time = test.settle(second, 120e-6);
            test.check(time >= 0, pair + ": not settled at the second target within 120 us");
            band_ratio = test.presets() > presets + 1 ? second : first;
        }
        test.check_locked_at(second, "after " + pair);
        refresh();
    }
    test.check(!test.status().lost, "STATUS.lost set by retargets");
    std::printf("  %s: pairs from %.4f, BAND reruns %d, last window %.4f to %.4f\n", name.c_str(),
                base, test.presets(), low, high);
    return test.report();
}

// Control voltage at which a band runs at the given frequency, by bisection
// over the table
double voltage_for(const Params& params, int band, double frequency) {
    double low = params.vco.vctrl.front(), high = params.vco.vctrl.back();
    for (int k = 0; k < 60; ++k) {
        double middle = 0.5 * (low + high);
        if (band_frequency(params, band, middle) < frequency) low = middle;
        else                                                   high = middle;
    }
    return 0.5 * (low + high);
}

// div_out 1.25 % slow through LOCKED, as with vctrl pinned at the end of the
// band: from the start of RAMP the pump is held off and the filter moved so
// that the ring runs 1.25 % under the target. The phase then drifts by 0.4
// counts a window, which five windows can take for a hold but eight cannot, so
// lock must never be declared and LOCKED must end at its limit with the cause
// LOCK.
bool div_out_slow(const Params& params) {
    const double ratio = 12.5, slow = 0.0125;
    auto controller = std::make_unique<HeldPump>(make_vt_ctrl());
    HeldPump* pump = controller.get();
    Case test("div_out_slow_1p25pct", params, std::move(controller));
    Loop& loop = test.loop();

    test.check(!loop.apb_write(kRatio, ratio_word(ratio)), "RATIO write refused");
    test.check(!loop.apb_write(kCtrl, 0x3), "CTRL write refused");
    test.check(test.run_until([&] { return loop.codes().cal; }, 40e-6) >= 0, "TRIM never reached");
    test.check(test.run_until([&] { return test.status().state == kStateRamp; }, 10e-6) >= 0,
               "RAMP never reached");

    pump->hold(true);
    int band = loop.codes().band;
    double v = voltage_for(params, band, (1 - slow) * ratio / test.period());
    loop.set_filter(v, v, v);

    // RAMP takes about 141 cycles, and LOCKED gives up 352 cycles after it
    // starts, so 300 cycles in the slip is measured well inside LOCKED
    test.run_for(300 * test.period());
    Status status = test.status();
    test.check(status.state == kStateLocked, "not in LOCKED 300 cycles after RAMP began");
    double share = 1 - test.mean_frequency() * test.period() / ratio;
    char text[96];
    std::snprintf(text, sizeof text, "div_out %.3f %% slow, not 1.25 %%", 100 * share);
    test.check(std::fabs(share - slow) < 5e-4, text);

    double end = test.run_until([&] { return loop.codes().fail || loop.codes().locked; }, 10e-6);
    test.check(end >= 0, "LOCKED neither declared lock nor failed within 10 us");
    test.run_for(1e-6);
    test.check(test.declarations() == 0, "lock declared with div_out 1.25 % slow");
    test.check_failed(kCauseLock, "div_out 1.25 % slow");
    std::printf("  div_out_slow_1p25pct: band %d, div_out %.3f %% slow, FAILED %.2f us after the slip began\n",
                band, 100 * share, (end + 300 * test.period()) * 1e6);
    return test.report();
}

// The 128-cycle count at vhi with a fraction of 0.9: the table of the band
// that BAND takes is scaled so that its true count there is c + 0.9. COUNTS
// reads c or c + 1 with the phase of the window, and the window's top must be
// (2 count + 1) Nint (256 - 21) / 256 in 1/256 of the ratio, truncated: a
// write on the top ramps without BAND, and one 1/256 above it runs BAND again.
bool count_fraction(const Params& params) {
    const double ratio = 12.5, fraction = 0.9;
    const int nint = 12;
    Case probe("band_count_fraction_0p9_probe", params);
    probe.cold_start(ratio);
    int band = probe.loop().codes().band;

    double counted = 128 * band_frequency(params, band, params.filter.vhi) * params.ref_period / nint;
    int whole = static_cast<int>(std::floor(counted));
    Params scaled = params;
    double scale = (whole + fraction) / counted;
    for (double& f : scaled.vco.freq.at(static_cast<size_t>(band))) f *= scale;
    if (!scaled.vco.slope.empty()) scaled.vco.slope.at(static_cast<size_t>(band)) *= scale;

    Case test("band_count_fraction_0p9", scaled);
    test.check(test.cold_start(ratio) >= 0 && test.loop().codes().locked, "no lock");
    test.check(test.loop().codes().band == band, "band differs from the probe run's");
    test.run_for(2e-6);
    uint32_t high = test.loop().apb_read(kCounts) >> 16;
    test.check(high == static_cast<uint32_t>(whole) || high == static_cast<uint32_t>(whole) + 1,
               "vhi count " + std::to_string(high) + ", true count " + std::to_string(whole) + ".9");

    int top = range_256(high, nint) * (256 - kDriftMargin) / 256;
    test.loop().clear_peak();
    test.check(!test.loop().apb_write(kRatio, static_cast<uint32_t>(top) << 12), "RATIO write refused");
    double time = test.settle(top / 256.0, kSettleLimit);
    test.check(time >= 0 && time <= kSettleLimit, "write on the window's top not settled within 10 us");
    test.check(test.presets() == 0, "BAND rerun for a write on the window's top");
    test.check_locked_at(top / 256.0, "after the write on the top");

    test.check(!test.loop().apb_write(kRatio, static_cast<uint32_t>(top + 1) << 12), "RATIO write refused");
    double rerun = test.run_until([&] { return test.loop().codes().preset; }, 2e-6);
    test.check(rerun >= 0, "BAND not rerun for a write 1/256 above the window's top");
    double relock = test.run_until([&] { return test.loop().codes().locked || test.loop().codes().fail; }, 60e-6);
    test.check(relock >= 0 && test.loop().codes().locked, "no lock after BAND again");
    test.run_for(5e-6);
    test.check_locked_at((top + 1) / 256.0, "after BAND again");
    std::printf("  band_count_fraction_0p9: band %d, vhi count %.2f read %u, window top %.4f, "
                "settled in %.2f us\n", band, whole + fraction, high, top / 256.0, time * 1e6);
    return test.report();
}

// A write during TRIM waits for LOCKED and never starts the modulator in TRIM
bool write_during_trim(const Params& params) {
    const double start = 10.2, target = start * 1.02;
    Case test("write_during_trim", params);
    test.check(!test.loop().apb_write(kRatio, ratio_word(start)), "RATIO write refused");
    test.check(!test.loop().apb_write(kCtrl, 0x3), "CTRL write refused");
    double time = test.run_until([&] { return test.loop().codes().cal; }, 40e-6);
    test.check(time >= 0, "TRIM never reached");
    test.run_for(0.5e-6);
    test.check(test.status().state == kStateTrim, "not in TRIM at the write");
    test.check(!test.loop().apb_write(kRatio, ratio_word(target)), "RATIO write refused");
    Status status = test.status();
    test.check(status.pending, "write not held as pending in TRIM");
    test.check(status.state == kStateTrim, "write left TRIM");

    time = test.run_until([&] { return test.loop().codes().locked; }, 40e-6);
    test.check(time >= 0, "no lock after the write");
    test.check(test.trim_p_changes() == 0, "modulus changed while cal was high");
    double settle = test.settle(target, kSettleLimit);
    test.check(settle >= 0, "held write not applied within 10 us of lock");
    test.check(!test.status().pending, "write still pending after lock");
    test.check_locked_at(target, "after the held write");
    test.check(test.presets() == 0, "BAND rerun for a write inside the band");
    return test.report();
}

// Drops every filter node so that the oscillator runs a share slower, as a
// supply or substrate upset would
void upset(Case& test, const Params& params, double share) {
    Loop& loop = test.loop();
    Codes codes = loop.codes();
    double v = loop.vctrl(), f = band_frequency(params, codes.band, v);
    double slope = (band_frequency(params, codes.band, v + 0.05) -
                    band_frequency(params, codes.band, v - 0.05)) / 0.1;
    double shift = share * f / slope;
    loop.set_filter(loop.cpout() - shift, v - shift, v - shift);
}

// Loss of lock by an upset that slips the phase, with relock set: the sticky
// flag, BAND again, and lock again at the ratio
bool loss_and_recovery(const Params& params) {
    const double ratio = 12.5;
    Case test("loss_of_lock_recovery", params);
    test.check(test.cold_start(ratio) >= 0, "no lock before the upset");
    test.run_for(5e-6);

    Loop& loop = test.loop();
    int base = test.edge_balance(), moved = 0;
    upset(test, params, 0.2);
    double lost = test.run_until([&] {
        moved = std::max(moved, std::abs(test.edge_balance() - base));
        return !loop.codes().locked;
    }, 5e-6);
    test.check(moved >= 2 || lost >= 0, "the upset slipped the phase by less than 2 periods");
    test.check(lost >= 0, "loss of lock not seen within 5 us of the upset");
    test.check(test.status().lost, "STATUS.lost not set");
    double band = test.run_until([&] { return loop.codes().preset; }, 2e-6);
    test.check(band >= 0, "BAND not restarted with relock set");

    double relock = test.run_until([&] { return loop.codes().locked || loop.codes().fail; }, 60e-6);
    test.check(relock >= 0 && loop.codes().locked, "no lock again within 60 us");
    test.run_for(5e-6);
    test.check_locked_at(ratio, "after recovery");
    test.check(test.status().lost, "STATUS.lost not sticky");
    loop.apb_write(kStatus, 1u << 5);
    test.check(!test.status().lost, "STATUS.lost not cleared by writing one");
    std::printf("  loss_of_lock_recovery: phase moved %d periods, loss after %.2f us, lock again after %.2f us\n",
                moved, lost * 1e6, relock * 1e6);
    return test.report();
}

// Relock clear: after an upset the loop pulls in by itself, and lock must not be
// declared again before its phase has settled
bool slip_without_relock(const Params& params) {
    const double ratio = 8.3;
    Case test("slip_without_relock", params);
    test.check(test.cold_start(ratio, 0x1) >= 0, "no lock before the upset");
    test.run_for(5e-6);

    Loop& loop = test.loop();
    int base = test.edge_balance(), moved = 0;
    upset(test, params, 0.2);
    double lost = test.run_until([&] {
        moved = std::max(moved, std::abs(test.edge_balance() - base));
        return !loop.codes().locked;
    }, 5e-6);
    test.check(moved >= 2 || lost >= 0, "the upset slipped the phase by less than 2 periods");
    test.check(lost >= 0, "loss of lock not seen within 5 us of the upset");
    test.check(test.status().lost, "STATUS.lost not set");
    double relock = test.run_until([&] { return loop.codes().locked; }, 30e-6);
    test.check(relock >= 0, "no lock again within 30 us");
    test.check(test.presets() == 0, "BAND rerun with relock clear");
    Status status = test.status();
    test.check(status.state == kStateLocked, "left LOCKED with relock clear");
    test.run_for(5e-6);
    test.check_locked_at(ratio, "after the upset");
    std::printf("  slip_without_relock: loss after %.2f us, lock again after %.2f us, "
                "window means then %s\n", lost * 1e6, relock * 1e6, test.declared_means().c_str());
    return test.report();
}

// Every band too slow: the top band 1 % short of the target at vhi
bool band_out_of_reach(const Params& params) {
    const double ratio = 15.99;
    Params slow = params;
    double target = ratio / params.ref_period;
    double top = band_frequency(params, 0, params.filter.vhi);
    double scale = top > 0 ? 0.99 * target / top : 1;
    for (auto& row : slow.vco.freq)
        for (double& f : row) f *= scale;
    for (double& gain : slow.vco.slope) gain *= scale;

    Case test("band_out_of_reach", slow);
    test.cold_start(ratio);
    test.run_for(5e-6);
    test.check_failed(kCauseBand, "target above every band");
    test.check(test.declarations() == 0, "lock declared");
    test.run_for(10e-6);
    test.check(test.status().state == kStateFailed, "left FAILED");
    test.check(!test.loop().codes().pump_en && test.loop().codes().preset, "loop closed again");
    if (top <= 0) test.check(false, "vhi outside the oscillator table");
    return test.report();
}

// UP current 35 % strong at every code: TRIM runs to its end code
bool trim_out_of_range(const Params& params) {
    const double ratio = 12.5;
    Params strong = params;
    for (double& current : strong.pump.i_up) current *= 1.35;
    Case test("trim_out_of_range", strong);
    test.cold_start(ratio);
    test.run_for(5e-6);
    test.check_failed(kCauseTrim, "UP 35 % strong");
    int trim = (test.loop().apb_read(kCodes) >> 4) & 15;
    test.check(trim == 0 || trim == 15, "trim " + std::to_string(trim) + " not at an end code");
    test.check(test.declarations() == 0, "lock declared");
    test.run_for(10e-6);
    test.check(test.status().state == kStateFailed, "left FAILED");
    return test.report();
}

// UP current off by a share within the trim range: TRIM must end within one
// code of the code that balances the pump at the operating overlap, at the icp
// that BAND chose and the control voltage of TRIM
bool trim_accuracy(const Params& params, const std::string& name, double error) {
    const double ratio = 10.2;
    Params skewed = params;
    for (double& current : skewed.pump.i_up) current *= 1 + error;
    Case test(name, skewed);
    test.check(test.cold_start(ratio) >= 0 && test.loop().codes().locked, "no lock");
    test.run_for(2e-6);
    Codes codes = test.loop().codes();
    test.check(test.cal_drop_vctrl() > 0, "cal never dropped");
    Balance best = balance(skewed, codes.icp, test.cal_drop_vctrl());
    test.check(std::abs(codes.trim - best.nearest) <= 1, "trim " + std::to_string(codes.trim) +
                                                              ", balance at " + std::to_string(best.code));
    test.check_locked_at(ratio, "after trim");
    std::printf("  %s: trim %d, balance at code %.2f\n", name.c_str(), codes.trim, best.code);
    return test.report();
}

// UP current set so that the pump balances at a fraction of the way from one
// code to the next at the operating overlap. One code moves the lock point by
// about 8.75 ps there. The search truncates, so TRIM must end on the code just
// below balance. A first run at the nominal currents finds the icp and control
// voltage that TRIM works at.
bool trim_between_codes(const Params& params, const std::string& name, int code, double fraction) {
    const double ratio = 10.2;
    Case probe(name + "_probe", params);
    probe.cold_start(ratio);
    probe.run_for(1e-6);
    int icp = probe.loop().codes().icp;
    double vctrl = probe.cal_drop_vctrl();

    // UP share for zero charge at the interpolated trim ratio
    Pfdcp pump(params.pump);
    const auto& ratios = params.pump.trim_ratio;
    double share = ratios[code] + fraction * (ratios[code + 1] - ratios[code]);
    double up = pump.up_current(icp, 8, vctrl) / ratios[8] * share;
    double needed = pump.dn_current(icp, vctrl) - params.pump.fixed_charge / params.pump.both_on;
    Params skewed = params;
    for (double& current : skewed.pump.i_up) current *= needed / up;

    Case test(name, skewed);
    test.check(vctrl > 0, "cal never dropped in the probe run");
    test.check(test.cold_start(ratio) >= 0 && test.loop().codes().locked, "no lock");
    test.run_for(2e-6);
    Codes codes = test.loop().codes();
    test.check(codes.icp == icp, "icp differs from the probe run's");
    Balance best = balance(skewed, codes.icp, test.cal_drop_vctrl());
    char text[96];
    std::snprintf(text, sizeof text, "balance at code %.3f, not %.3f", best.code, code + fraction);
    test.check(std::fabs(best.code - code - fraction) < 0.02, text);
    test.check(codes.trim == code, "trim " + std::to_string(codes.trim) + ", code below balance " +
                                       std::to_string(code));
    test.check_locked_at(ratio, "after trim");
    std::printf("  %s: UP x %.4f, trim %d, balance at code %.3f\n", name.c_str(), needed / up,
                codes.trim, best.code);
    return test.report();
}

}  // namespace

// ------------------------------------------------------------------------------
// Main
// ------------------------------------------------------------------------------

int main(int argc, char** argv) {
    std::string path, only;
    for (int i = 1; i + 1 < argc; i += 2) {
        std::string key = argv[i];
        if (key == "--params") path = argv[i + 1];
        else if (key == "--case") only = argv[i + 1];
        else { std::fprintf(stderr, "logic_bench: unknown option %s\n", key.c_str()); return 2; }
    }
    if (path.empty()) {
        std::fprintf(stderr, "usage: logic_bench --params FILE [--case NAME]\n");
        return 2;
    }

    try {
        Params params = load_params(path);
        check_params(params);
        std::printf("# vt_ctrl around the loop model, parameters %s (corner %s)\n",
                    path.c_str(), params.corner.c_str());

        const std::vector<std::pair<std::string, std::function<bool()>>> cases = {
            {"cold_start_n8",  [&] { return cold_start(params, "cold_start_n8", 8.3); }},
            {"cold_start_n12", [&] { return cold_start(params, "cold_start_n12", 12.5); }},
            {"cold_start_n15", [&] { return cold_start(params, "cold_start_n15", 15.8); }},
            {"retarget_plus4_cross_integer", [&] { return retarget_cross(params); }},
            {"chained_retargets_3pct", [&] { return chained_retargets(params, "chained_retargets_3pct", true); }},
            {"chained_retargets_3pct_from_channel", [&] { return chained_retargets(params, "chained_retargets_3pct_from_channel", false); }},
            {"write_during_trim", [&] { return write_during_trim(params); }},
            {"loss_of_lock_recovery", [&] { return loss_and_recovery(params); }},
            {"div_out_slow_1p25pct", [&] { return div_out_slow(params); }},
            {"band_count_fraction_0p9", [&] { return count_fraction(params); }},
            {"slip_without_relock", [&] { return slip_without_relock(params); }},
            {"trim_up_strong_15pct", [&] { return trim_accuracy(params, "trim_up_strong_15pct", 0.15); }},
            {"trim_up_weak_15pct", [&] { return trim_accuracy(params, "trim_up_weak_15pct", -0.15); }},
            {"trim_between_codes_low", [&] { return trim_between_codes(params, "trim_between_codes_low", 5, 0.3); }},
            {"trim_between_codes_high", [&] { return trim_between_codes(params, "trim_between_codes_high", 5, 0.7); }},
            {"trim_next_code", [&] { return trim_between_codes(params, "trim_next_code", 6, 0.3); }},
            {"band_out_of_reach", [&] { return band_out_of_reach(params); }},
            {"trim_out_of_range", [&] { return trim_out_of_range(params); }},
        };

        int run = 0;
        for (const auto& entry : cases) {
            if (!only.empty() && entry.first != only) continue;
            entry.second();
            ++run;
            std::fflush(stdout);
        }
        if (run == 0) throw std::runtime_error("no case named " + only);
        std::printf("cases run: %d\n", run);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 2;
    }
    return 0;
}
