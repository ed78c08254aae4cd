// ------------------------------------------------------------------------------
// vt_ctrl.sv : valley-tick PLL controller top level
// ------------------------------------------------------------------------------

module vt_ctrl #(
    parameter int KvcoCountNominal = 38
) (
    input  logic        clk_ref_i,
    input  logic        rst_ni,

    // APB3
    input  logic        psel_i,
    input  logic        penable_i,
    input  logic        pwrite_i,
    input  logic [7:0]  paddr_i,
    input  logic [31:0] pwdata_i,
    output logic [31:0] prdata_o,
    output logic        pready_o,
    output logic        pslverr_o,

    // Divider domain
    input  logic        clk_div_i,
    output logic [4:0]  p_o,

    // Analog controls
    input  logic        early_i,
    output logic        en_o,
    output logic [3:0]  band_o,
    output logic        preset_o,
    output logic [1:0]  preset_sel_o,
    output logic [3:0]  trim_o,
    output logic [2:0]  icp_o,
    output logic        cal_o,
    output logic        pump_en_o,
    output logic        locked_o,
    output logic        fail_o
);

    localparam int          CountWidth = 12;
    localparam logic [24:0] RatioReset = {5'd12, 20'd0};

    // ==========================================================================
    // Reference domain reset and early flag
    // ==========================================================================

    logic rst_ref_n, early;

    vt_reset_sync u_reset_sync (
        .clk_i  (clk_ref_i),
        .rst_ni (rst_ni),
        .rst_no (rst_ref_n)
    );

    vt_sync u_early_sync (
        .clk_i  (clk_ref_i),
        .rst_ni (rst_ref_n),
        .d_i    (early_i),
        .q_o    (early)
    );

    // ==========================================================================
    // Registers
    // ==========================================================================

    logic                  enable, relock, ratio_write;
    logic [24:0]           ratio;
    logic [2:0]            state, fail_cause;
    logic                  lost_set, pending, ramp_busy;
    logic [15:0]           count_lo, count_hi;

    vt_regs #(
        .RatioReset (RatioReset)
    ) u_regs (
        .clk_i         (clk_ref_i),
        .rst_ni        (rst_ref_n),
        .psel_i        (psel_i),
        .penable_i     (penable_i),
        .pwrite_i      (pwrite_i),
        .paddr_i       (paddr_i),
        .pwdata_i      (pwdata_i),
        .prdata_o      (prdata_o),
        .pready_o      (pready_o),
        .pslverr_o     (pslverr_o),
        .enable_o      (enable),
        .relock_o      (relock),
        .ratio_o       (ratio),
        .ratio_write_o (ratio_write),
        .state_i       (state),
        .locked_i      (locked_o),
        .lost_set_i    (lost_set),
        .fail_i        (fail_o),
        .fail_cause_i  (fail_cause),
        .pending_i     (pending),
        .ramp_busy_i   (ramp_busy),
        .band_i        (band_o),
        .trim_i        (trim_o),
        .icp_i         (icp_o),
        .count_lo_i    (count_lo),
        .count_hi_i    (count_hi)
    );

    // ==========================================================================
    // Divider domain
    // ==========================================================================

    logic                  req, ramp, ack;
    logic [24:0]           word;
    logic [CountWidth-1:0] div_gray;

    vt_ramp #(
        .CountWidth (CountWidth),
        .WordReset  (RatioReset)
    ) u_ramp (
        .clk_div_i    (clk_div_i),
        .rst_ni       (rst_ni),
        .req_i        (req),
        .word_i       (word),
        .ramp_i       (ramp),
        .ack_o        (ack),
        .count_gray_o (div_gray),
        .p_o          (p_o)
    );

    // ==========================================================================
    // Lock detector and sequencer
    // ==========================================================================

    logic [CountWidth-1:0] div_count;
    logic [2:0]            holds;
    logic                  slip, lock_restart;

    vt_lock #(
        .CountWidth (CountWidth)
    ) u_lock (
        .clk_i       (clk_ref_i),
        .rst_ni      (rst_ref_n),
        .div_gray_i  (div_gray),
        .restart_i   (lock_restart),
        .div_count_o (div_count),
        .holds_o     (holds),
        .slip_o      (slip)
    );

    vt_seq #(
        .CountWidth       (CountWidth),
        .KvcoCountNominal (KvcoCountNominal)
    ) u_seq (
        .clk_i          (clk_ref_i),
        .rst_ni         (rst_ref_n),
        .enable_i       (enable),
        .relock_i       (relock),
        .ratio_i        (ratio),
        .ratio_write_i  (ratio_write),
        .state_o        (state),
        .locked_o       (locked_o),
        .lost_set_o     (lost_set),
        .fail_o         (fail_o),
        .fail_cause_o   (fail_cause),
        .pending_o      (pending),
        .ramp_busy_o    (ramp_busy),
        .count_lo_o     (count_lo),
        .count_hi_o     (count_hi),
        .req_o          (req),
        .word_o         (word),
        .ramp_o         (ramp),
        .ack_i          (ack),
        .div_count_i    (div_count),
        .holds_i        (holds),
        .slip_i         (slip),
        .lock_restart_o (lock_restart),
        .early_i        (early),
        .en_o           (en_o),
        .band_o         (band_o),
        .preset_o       (preset_o),
        .preset_sel_o   (preset_sel_o),
        .trim_o         (trim_o),
        .icp_o          (icp_o),
        .cal_o          (cal_o),
        .pump_en_o      (pump_en_o)
    );

endmodule
