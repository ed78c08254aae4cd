// ------------------------------------------------------------------------------
// loop.hpp : event-driven loop model of valley-tick
// ------------------------------------------------------------------------------
#pragma once

#include <array>
#include <cstdint>
#include <deque>
#include <memory>
#include <string>
#include <vector>

#include "divider.hpp"
#include "filter.hpp"
#include "params.hpp"
#include "pfdcp.hpp"
#include "vco.hpp"

namespace vt {

// ------------------------------------------------------------------------------
// Codes between the logic and the analog blocks
// ------------------------------------------------------------------------------

struct Codes {
    bool en         = false;
    int  band       = 8;
    bool preset     = true;
    int  preset_sel = 0;        // lpf psel[1:0]: 00 vmid, 01 vlo, 10 vhi, 11 vmid
    int  trim       = 8;
    int  icp        = 2;
    bool cal        = false;
    bool pump_en    = false;
    int  p          = 8;        // modulus word on the divider input
    bool locked     = false;
    bool fail       = false;
};

// The logic seen from the loop: two clocks in, codes out.
class Controller {
public:
    virtual ~Controller() = default;
    virtual void reset(bool asserted) = 0;
    virtual void ref_clock(bool level) = 0;
    virtual void div_clock(bool level) = 0;
    virtual void set_early(bool early) = 0;
    virtual Codes codes() const = 0;

    // APB: one bus cycle is driven around each call of ref_clock(true)
    virtual void apb_drive(bool sel, bool enable, bool write, uint8_t address,
                           uint32_t data) = 0;
    virtual bool apb_ready() const = 0;
    virtual bool apb_error() const = 0;
    virtual uint32_t apb_rdata() const = 0;
};

// Codes held by hand and the modulator in C++, for runs with no logic.
class FixedCodes : public Controller {
public:
    FixedCodes(const Codes& codes, int nint, uint32_t frac, bool modulate);
    void reset(bool asserted) override;
    void ref_clock(bool) override {}
    void div_clock(bool level) override;
    void set_early(bool early) override { early_ = early; }
    Codes codes() const override { return codes_; }
    void apb_drive(bool, bool, bool, uint8_t, uint32_t) override {}
    bool apb_ready() const override { return true; }
    bool apb_error() const override { return true; }
    uint32_t apb_rdata() const override { return 0; }

    void set(const Codes& codes) { codes_ = codes; }
    void set_ratio(int nint, uint32_t frac) { nint_ = nint; frac_ = frac; }
    void set_modulate(bool on) { modulate_ = on; }
    bool early() const { return early_; }

private:
    Codes    codes_;
    Mash111  mash_;
    int      nint_;
    uint32_t frac_;
    bool     modulate_;
    bool     running_ = false;
    bool     early_   = false;
    bool     div_     = false;

    // Values in flight through the modulator's pipeline, with the running flag
    std::deque<std::pair<bool, int>> pipeline_;
};

// Verilated rtl/vt_ctrl.sv, built only when the RTL is present
std::unique_ptr<Controller> make_vt_ctrl();
bool have_vt_ctrl();

// ------------------------------------------------------------------------------
// Records
// ------------------------------------------------------------------------------

struct EdgeRecord {
    std::vector<double> ref;           // ref rising edges at the detector, s
    std::vector<double> div;           // div_out rising edges, s
    std::vector<double> phase_at_ref;  // VCO phase at each ref rising edge, cycles
    std::vector<double> phase_at_fall; // VCO phase at each ref falling edge, cycles
    std::vector<int>    moduli;        // p of each finished div_out cycle
};

// ------------------------------------------------------------------------------
// Loop
// ------------------------------------------------------------------------------

class Loop {
public:
    Loop(const Params& params, std::unique_ptr<Controller> controller);

    // Time
    void   run_until(double time);
    double time() const { return time_; }

    // APB on the reference clock; write returns pslverr
    bool     apb_write(uint8_t address, uint32_t data);
    uint32_t apb_read(uint8_t address, bool* error = nullptr);
    void     set_reset(bool asserted);

    // Read-outs
    double phase_error() const { return phase_error_; }    // last fb - ref, s
    double vctrl() const { return filter_.vctrl(); }
    double tune() const { return tune_; }                  // ring's own tuning node, V
    double cpout() const { return filter_.cpout(); }
    double frequency() const;                              // output, Hz
    double vco_phase() const { return phase_; }            // cycles
    Codes  codes() const { return codes_; }
    bool   early() const { return pfd_.early(); }
    int    missed_edges() const { return pfd_.missed(); }
    const EdgeRecord& edges() const { return record_; }
    void   clear_edges() { record_ = EdgeRecord(); }

    // Highest output frequency since the last clear, for the half-period check
    double peak_frequency() const { return peak_frequency_; }
    void   clear_peak() { peak_frequency_ = 0; }

    // Start state for runs without logic
    void set_filter(double cpout, double zero, double vctrl) {
        filter_.set(cpout, zero, vctrl);
        tune_ = vctrl;
    }
    void set_first_ref(double time) { next_ref_ = time; }
    void set_vco_phase(double cycles) { phase_ = cycles; }
    void set_next_div_phase(double cycles);
    void set_divider(int length, const std::vector<int>& queued) { divider_.prime(length, queued); }
    int  divider_length() const { return divider_.length(); }
    Controller& controller() { return *controller_; }

    const Params& params() const { return params_; }

private:
    enum class ApbState { Idle, Setup, Access };

    void apply_codes();
    double settle_event() const;
    bool advance(double until);
    Vector propagate(const Matrix& a, double dt, const Vector& x, double ramp);
    void on_ref(bool level);
    void on_div(bool level);
    bool apb_transfer(bool write, uint8_t address, uint32_t data);

    Params                      params_;
    std::unique_ptr<Controller> controller_;
    Filter                      filter_;
    Vco                         vco_;
    Pfdcp                       pfd_;
    Divider                     divider_;
    Codes                       codes_;

    double time_            = 0;
    double phase_           = 0;       // VCO cycles
    double tune_            = 0;       // vctrl behind the tuning pole
    double next_ref_        = 0;       // next ref rising edge at the detector
    bool   ref_level_       = false;
    double next_ref_fall_   = 1e300;
    double next_rise_phase_ = 8;       // VCO phase that ends the divider cycle
    double next_fall_phase_ = 4;
    double rise_at_         = 1e300;   // pending div_out edges after the delay
    double fall_at_         = 1e300;
    bool   fall_armed_      = true;
    double phase_error_     = 0;
    double last_ref_        = -1;
    double en_time_         = 0;       // last rise of en, for the settling curve
    double peak_frequency_  = 0;
    EdgeRecord record_;

    struct CacheEntry {
        bool   used = false;
        double dt   = 0;
        Matrix a{}, e{};
    };
    std::array<CacheEntry, 8> cache_{};
    size_t                    next_slot_ = 0;

    ApbState apb_state_   = ApbState::Idle;
    bool     apb_write_   = false;
    uint8_t  apb_address_ = 0;
    uint32_t apb_wdata_   = 0;
    uint32_t apb_rdata_   = 0;
    bool     apb_error_   = false;
};

}  // namespace vt
