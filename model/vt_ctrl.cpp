// ------------------------------------------------------------------------------
// vt_ctrl.cpp : Verilated vt_ctrl as the loop's controller
// ------------------------------------------------------------------------------
#include <memory>

#include "Vvt_ctrl.h"
#include "loop.hpp"
#include "verilated.h"

namespace vt {

namespace {

class VtCtrl : public Controller {
public:
    VtCtrl() : context_(new VerilatedContext), top_(new Vvt_ctrl(context_.get())) {
        top_->rst_ni    = 0;
        top_->clk_ref_i = 0;
        top_->clk_div_i = 0;
        top_->psel_i = top_->penable_i = top_->pwrite_i = 0;
        top_->paddr_i  = 0;
        top_->pwdata_i = 0;
        top_->early_i  = 0;

        // Verilator acts on an asynchronous reset at its falling edge only, and
        // the synchronised resets fall only once they have risen. Both clocks
        // therefore run three cycles out of reset before the reset is applied,
        // so that every flop takes its reset value.
        top_->rst_ni = 1;
        top_->eval();
        for (int k = 0; k < 3; ++k) {
            top_->clk_ref_i = 1;
            top_->clk_div_i = 1;
            top_->eval();
            top_->clk_ref_i = 0;
            top_->clk_div_i = 0;
            top_->eval();
        }
        top_->rst_ni = 0;
        top_->eval();
    }

    ~VtCtrl() override { top_->final(); }

    void reset(bool asserted) override {
        top_->rst_ni = asserted ? 0 : 1;
        top_->eval();
    }

    void ref_clock(bool level) override {
        top_->clk_ref_i = level;
        top_->eval();
    }

    void div_clock(bool level) override {
        top_->clk_div_i = level;
        top_->eval();
    }

    void set_early(bool early) override {
        top_->early_i = early;
        top_->eval();
    }

    Codes codes() const override {
        Codes codes;
        codes.en         = top_->en_o;
        codes.band       = top_->band_o;
        codes.preset     = top_->preset_o;
        codes.preset_sel = top_->preset_sel_o;
        codes.trim       = top_->trim_o;
        codes.icp        = top_->icp_o;
        codes.cal        = top_->cal_o;
        codes.pump_en    = top_->pump_en_o;
        codes.p          = top_->p_o;
        codes.locked     = top_->locked_o;
        codes.fail       = top_->fail_o;
        return codes;
    }

    void apb_drive(bool sel, bool enable, bool write, uint8_t address, uint32_t data) override {
        top_->psel_i    = sel;
        top_->penable_i = enable;
        top_->pwrite_i  = write;
        top_->paddr_i   = address;
        top_->pwdata_i  = data;
        top_->eval();
    }

    bool     apb_ready() const override { return top_->pready_o; }
    bool     apb_error() const override { return top_->pslverr_o; }
    uint32_t apb_rdata() const override { return top_->prdata_o; }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vvt_ctrl>         top_;
};

}  // namespace

std::unique_ptr<Controller> make_vt_ctrl() { return std::make_unique<VtCtrl>(); }
bool have_vt_ctrl() { return true; }

}  // namespace vt
