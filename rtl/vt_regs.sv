// ------------------------------------------------------------------------------
// vt_regs.sv : APB3 register block of the PLL controller
// ------------------------------------------------------------------------------

module vt_regs #(
    parameter logic [24:0] RatioReset = {5'd12, 20'd0}
) (
    input  logic        clk_i,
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

    // Control
    output logic        enable_o,
    output logic        relock_o,
    output logic [24:0] ratio_o,
    output logic        ratio_write_o,

    // Status
    input  logic [2:0]  state_i,
    input  logic        locked_i,
    input  logic        lost_set_i,
    input  logic        fail_i,
    input  logic [2:0]  fail_cause_i,
    input  logic        pending_i,
    input  logic        ramp_busy_i,
    input  logic [3:0]  band_i,
    input  logic [3:0]  trim_i,
    input  logic [2:0]  icp_i,
    input  logic [15:0] count_lo_i,
    input  logic [15:0] count_hi_i
);

    localparam logic [7:0] AddrCtrl   = 8'h00;
    localparam logic [7:0] AddrRatio  = 8'h04;
    localparam logic [7:0] AddrStatus = 8'h08;
    localparam logic [7:0] AddrCodes  = 8'h0C;
    localparam logic [7:0] AddrCounts = 8'h10;

    localparam logic [4:0] NintMin = 5'd8;
    localparam logic [4:0] NintMax = 5'd16;

    // ==========================================================================
    // Access decode
    // ==========================================================================

    logic       access, write;
    logic [4:0] nint_new;
    logic       ratio_refused;

    // Bits above the widest field are ignored on write
    logic unused_wdata;
    assign unused_wdata = ^pwdata_i[31:25];

    assign access   = psel_i && penable_i;
    assign write    = access && pwrite_i;
    assign nint_new = pwdata_i[24:20];

    assign ratio_refused = write && (paddr_i == AddrRatio)
                        && ((nint_new < NintMin) || (nint_new > NintMax));

    assign pready_o  = 1'b1;
    assign pslverr_o = ratio_refused;

    // ==========================================================================
    // Registers
    // ==========================================================================

    logic        enable_q, relock_q, lost_q, ratio_write_q;
    logic [24:0] ratio_q;

    always_ff @(posedge clk_i or negedge rst_ni) begin
        if (!rst_ni) begin
            enable_q      <= 1'b0;
            relock_q      <= 1'b1;
            ratio_q       <= RatioReset;
            ratio_write_q <= 1'b0;
        end else begin
            ratio_write_q <= 1'b0;
            if (write && (paddr_i == AddrCtrl)) begin
                enable_q <= pwdata_i[0];
                relock_q <= pwdata_i[1];
            end
            if (write && (paddr_i == AddrRatio) && !ratio_refused) begin
                ratio_q       <= pwdata_i[24:0];
                ratio_write_q <= 1'b1;
            end
        end
    end

    // Sticky loss flag, write one to clear. A loss in the same cycle wins.
    always_ff @(posedge clk_i or negedge rst_ni) begin
        if (!rst_ni)                                             lost_q <= 1'b0;
        else if (lost_set_i)                                     lost_q <= 1'b1;
        else if (write && (paddr_i == AddrStatus) && pwdata_i[5]) lost_q <= 1'b0;
    end

    assign enable_o      = enable_q;
    assign relock_o      = relock_q;
    assign ratio_o       = ratio_q;
    assign ratio_write_o = ratio_write_q;

    // ==========================================================================
    // Read mux
    // ==========================================================================

    always_comb begin
        prdata_o = '0;
        unique case (paddr_i)
            AddrCtrl:   prdata_o[1:0]  = {relock_q, enable_q};
            AddrRatio:  prdata_o[24:0] = ratio_q;
            AddrStatus: prdata_o[12:0] = {ramp_busy_i, pending_i, fail_cause_i,
                                          1'b0, fail_i, lost_q, locked_i,
                                          1'b0, state_i};
            AddrCodes:  prdata_o[10:0] = {icp_i, trim_i, band_i};
            AddrCounts: prdata_o       = {count_hi_i, count_lo_i};
            default:    prdata_o       = '0;
        endcase
    end

endmodule
