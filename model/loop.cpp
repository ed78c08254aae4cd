// ------------------------------------------------------------------------------
// loop.cpp : event-driven loop model of valley-tick
// ------------------------------------------------------------------------------
#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace vt {

namespace {
// Longest interval between events, so that the oscillator's local gain and the
// pump's compliance are taken afresh at least once a nanosecond.
constexpr double kMaxStep   = 1e-9;
constexpr int    kApbCycles = 64;
constexpr double kNever     = 1e300;
}

// ------------------------------------------------------------------------------
// Fixed codes
// ------------------------------------------------------------------------------

FixedCodes::FixedCodes(const Codes& codes, int nint, uint32_t frac, bool modulate)
    : codes_(codes), nint_(nint), frac_(frac), modulate_(modulate),
      pipeline_(kMashLatency, {false, 0}) {
    codes_.p = nint;
}

void FixedCodes::reset(bool asserted) {
    if (asserted) {
        mash_.clear();
        running_ = false;
        pipeline_.assign(kMashLatency, {false, 0});
        codes_.p = nint_;
    }
}

// p register of mash111: the modulator runs one div_out cycle after enable,
// and each value reaches p kMashLatency edges after the edge that made it.
// While the last stage is stopped p is Nint, without the delay.
void FixedCodes::div_clock(bool level) {
    bool rising = level && !div_;
    div_ = level;
    if (!rising) return;
    int value = nint_;
    if (running_) value = mash_.step(nint_, frac_);
    else          mash_.clear();
    pipeline_.emplace_back(running_, value);
    auto [was_running, delayed] = pipeline_.front();
    pipeline_.pop_front();
    codes_.p = was_running ? delayed : nint_;
    running_ = modulate_;
}

// ------------------------------------------------------------------------------
// Set-up
// ------------------------------------------------------------------------------

Loop::Loop(const Params& params, std::unique_ptr<Controller> controller)
    : params_(params), controller_(std::move(controller)), filter_(params.filter),
      vco_(params.vco), pfd_(params.pump), divider_(params.divider) {
    if (!controller_) throw std::runtime_error("loop: no controller");
    controller_->reset(true);
    controller_->reset(false);
    codes_ = controller_->codes();
    // a loop built with en high starts settled, as the decks it is held against
    en_time_ = codes_.en ? -kNever : kNever;
    divider_.reset(codes_.p);
    double level = filter_.preset_level(codes_.preset_sel);
    filter_.set(level, level, level);
    tune_ = level;
    next_rise_phase_ = divider_.length();
    next_fall_phase_ = 0.5 * divider_.length();
    next_ref_ = params_.ref_period;
}

double Loop::frequency() const {
    if (!codes_.en) return 0.0;
    return vco_.frequency(codes_.band, tune_) * vco_.settle_scale(time_ - en_time_);
}

void Loop::set_reset(bool asserted) {
    controller_->reset(asserted);
    apply_codes();
}

void Loop::set_next_div_phase(double cycles) {
    next_rise_phase_ = cycles;
    next_fall_phase_ = cycles - 0.5 * divider_.length();
    fall_armed_ = next_fall_phase_ > phase_;
}

void Loop::apply_codes() {
    Codes codes = controller_->codes();
    if (codes.en && !codes_.en) {
        // oscillator starts, the divider counts from here
        divider_.reset(codes.p);
        next_rise_phase_ = phase_ + divider_.length();
        next_fall_phase_ = phase_ + 0.5 * divider_.length();
        fall_armed_ = true;
        en_time_ = time_;
    }
    codes_ = codes;
}

// Next point of the settling curve, where its slope changes. The time since en
// is rounded, so a point already reached is passed over here rather than
// returned again, which would stall the event loop.
double Loop::settle_event() const {
    if (!codes_.en) return kNever;
    double since = time_ - en_time_;
    for (;;) {
        double point = vco_.next_settle_point(since);
        if (point < 0) return kNever;
        if (en_time_ + point > time_) return en_time_ + point;
        since = point;
    }
}

// ------------------------------------------------------------------------------
// Analog state between events
// ------------------------------------------------------------------------------

// The phase row feeds nothing back, so the exponential is taken with the
// oscillator's input integrated at unit gain and the phase row is scaled after.
// Between edges the rest of the matrix and the step repeat, so their
// exponentials are kept. ramp adds a phase of ramp dt^2 / 2, the settling
// curve's slope over the step.
Vector Loop::propagate(const Matrix& a, double dt, const Vector& x, double ramp) {
    const int input = vco_.pole() > 0 ? kTune : kVctrl;
    Matrix unit = a;
    unit[kPhase] = Vector{};
    unit[kPhase][input] = 1.0;

    const Matrix* e = nullptr;
    for (const auto& entry : cache_)
        if (entry.used && entry.dt == dt && entry.a == unit) { e = &entry.e; break; }
    if (!e) {
        CacheEntry& slot = cache_[next_slot_];
        next_slot_ = (next_slot_ + 1) % cache_.size();
        slot = {true, dt, unit, expm(unit, dt)};
        e = &slot.e;
    }

    // the integral leaves out the phase itself, which can be large
    Vector end = multiply(*e, x);
    double integral = 0;
    for (int j = 0; j < kStates; ++j)
        if (j != kPhase) integral += (*e)[kPhase][j] * x[j];
    end[kPhase] = x[kPhase] + a[kPhase][input] * integral + a[kPhase][kOne] * dt + 0.5 * ramp * dt * dt;
    return end;
}

// Advances towards until and stops early where the VCO phase reaches the next
// divider count. Returns true when it stopped on such a crossing.
bool Loop::advance(double until) {
    double current = pfd_.current(codes_.icp, codes_.trim, codes_.pump_en, filter_.cpout());
    Matrix a{};
    filter_.rows(a, current, codes_.preset, filter_.preset_level(codes_.preset_sel));

    // The ring follows vctrl through its tuning pole when the table has one
    const bool lag = vco_.pole() > 0;
    const int input = lag ? kTune : kVctrl;
    if (lag) {
        double rate = 2 * M_PI * vco_.pole();
        a[kTune][kVctrl] = rate;
        a[kTune][kTune]  = -rate;
    }
    double v0 = filter_.vctrl();
    double u0 = lag ? tune_ : v0;

    // land exactly on until, so that the event there is due
    bool last = until - time_ <= kMaxStep;
    double dt = last ? until - time_ : kMaxStep;

    // Curve points are events, so the settling scale is one straight segment
    // over the step. It is read at the middle of the step, clear of the points,
    // where the rounded time since en could fall on either side of one.
    double ramp = 0;
    if (codes_.en) {
        double middle = time_ + 0.5 * dt - en_time_;
        double slope = vco_.settle_slope(middle);
        double scale = vco_.settle_scale(middle) - 0.5 * dt * slope;
        double f0 = vco_.frequency(codes_.band, u0);
        double k  = vco_.gain(codes_.band, u0);
        a[kPhase][input] = scale * k;
        a[kPhase][kOne]  = scale * (f0 - k * u0);
        ramp = slope * f0;
    }
    Vector x{};
    x[kCpout] = filter_.cpout();
    x[kZero]  = filter_.zero();
    x[kVctrl] = v0;
    x[kPhase] = phase_;
    x[kOne]   = 1.0;
    x[kTune]  = u0;

    Vector end = propagate(a, dt, x, ramp);

    double target = std::min(next_rise_phase_, fall_armed_ ? next_fall_phase_ : kNever);
    bool crossed = codes_.en && end[kPhase] >= target;
    if (crossed) {
        // safeguarded Newton on the crossing time
        double low = 0, high = dt;
        double s = std::clamp((target - phase_) / std::max(a[kPhase][kOne] + a[kPhase][input] * u0, 1.0),
                              0.0, dt);
        for (int iteration = 0; iteration < 60; ++iteration) {
            Vector xs = propagate(a, s, x, ramp);
            double error = xs[kPhase] - target;
            if (error >= 0) high = s; else low = s;
            if (high - low < 1e-17) break;
            double rate = a[kPhase][kOne] + a[kPhase][input] * xs[input] + ramp * s;
            double next = s - error / std::max(rate, 1.0);
            if (!(next > low && next < high)) next = 0.5 * (low + high);
            // Newton may converge from below, where high still holds the whole
            // step, so the converged estimate is taken as the edge time.
            if (std::fabs(next - s) < 1e-18) { high = next; break; }
            s = next;
        }
        dt = high;
        end = propagate(a, dt, x, ramp);
        end[kPhase] = std::max(end[kPhase], target);
    }

    filter_.load(end);
    phase_ = end[kPhase];
    tune_  = lag ? end[kTune] : end[kVctrl];
    time_ = (last && !crossed) ? until : time_ + dt;
    peak_frequency_ = std::max(peak_frequency_, frequency());

    if (!crossed) return false;
    if (target == next_rise_phase_) {
        // cycle ends: div_out rises after the delay of the cells it used
        rise_at_ = time_ + divider_.delay(divider_.length());
        int length = divider_.start_cycle();
        next_fall_phase_ = next_rise_phase_ + 0.5 * length;
        next_rise_phase_ += length;
        fall_armed_ = true;
    } else {
        fall_at_ = time_ + divider_.delay(divider_.length());
        fall_armed_ = false;
    }
    return true;
}

// ------------------------------------------------------------------------------
// Edges
// ------------------------------------------------------------------------------

void Loop::on_ref(bool level) {
    if (level) {
        pfd_.ref_edge(time_, codes_.cal);
        record_.ref.push_back(time_);
        record_.phase_at_ref.push_back(phase_);
        last_ref_ = time_;
        controller_->set_early(pfd_.early());

        // APB: the access phase completes at this edge when pready is high
        bool done = false;
        if (apb_state_ == ApbState::Access && controller_->apb_ready()) {
            apb_error_ = controller_->apb_error();
            apb_rdata_ = controller_->apb_rdata();
            done = true;
        }
        controller_->ref_clock(true);
        if (apb_state_ == ApbState::Setup) {
            controller_->apb_drive(true, true, apb_write_, apb_address_, apb_wdata_);
            apb_state_ = ApbState::Access;
        } else if (done) {
            controller_->apb_drive(false, false, false, 0, 0);
            apb_state_ = ApbState::Idle;
        }

        next_ref_fall_ = time_ + 0.5 * params_.ref_period;
        next_ref_ += params_.ref_period;
    } else {
        record_.phase_at_fall.push_back(phase_);
        controller_->ref_clock(false);
        next_ref_fall_ = kNever;
    }
    apply_codes();
}

void Loop::on_div(bool level) {
    if (level) {
        pfd_.fb_edge(time_, codes_.cal);
        controller_->set_early(pfd_.early());
        record_.div.push_back(time_);
        record_.moduli.push_back(divider_.length());

        // phase error against the nearer ref edge
        double previous = last_ref_;
        double error_previous = time_ - previous;
        double error_next = time_ - next_ref_;
        phase_error_ = (previous >= 0 && std::fabs(error_previous) <= std::fabs(error_next))
                       ? error_previous : error_next;

        controller_->div_clock(true);
        apply_codes();
        divider_.load(codes_.p);
        rise_at_ = kNever;
    } else {
        controller_->div_clock(false);
        apply_codes();
        fall_at_ = kNever;
    }
}

// ------------------------------------------------------------------------------
// Event loop
// ------------------------------------------------------------------------------

void Loop::run_until(double until) {
    while (time_ < until) {
        double reset = pfd_.reset_time() >= 0 ? pfd_.reset_time() : kNever;
        double next = std::min({until, next_ref_, next_ref_fall_, rise_at_, fall_at_, reset,
                                settle_event()});
        if (next > time_ && advance(next)) continue;
        if (time_ < next) continue;

        // events due now, one at a time in a fixed order
        if (reset <= time_)               pfd_.reset();
        else if (rise_at_ <= time_)       on_div(true);
        else if (next_ref_ <= time_)      on_ref(true);
        else if (fall_at_ <= time_)       on_div(false);
        else if (next_ref_fall_ <= time_) on_ref(false);
        else if (until <= time_)          break;
    }
}

// ------------------------------------------------------------------------------
// APB
// ------------------------------------------------------------------------------

bool Loop::apb_transfer(bool write, uint8_t address, uint32_t data) {
    if (apb_state_ != ApbState::Idle) throw std::runtime_error("apb: transfer already running");
    apb_write_   = write;
    apb_address_ = address;
    apb_wdata_   = data;
    apb_error_   = false;
    apb_rdata_   = 0;
    controller_->apb_drive(true, false, write, address, data);
    apb_state_ = ApbState::Setup;
    for (int cycle = 0; cycle < kApbCycles && apb_state_ != ApbState::Idle; ++cycle)
        run_until(next_ref_ + 1e-12);
    if (apb_state_ != ApbState::Idle) throw std::runtime_error("apb: no pready within 64 cycles");
    return apb_error_;
}

bool Loop::apb_write(uint8_t address, uint32_t data) {
    return apb_transfer(true, address, data);
}

uint32_t Loop::apb_read(uint8_t address, bool* error) {
    bool failed = apb_transfer(false, address, 0);
    if (error) *error = failed;
    return apb_rdata_;
}

}  // namespace vt
