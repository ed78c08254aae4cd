// ------------------------------------------------------------------------------
// tb_band.sv : vt_seq BAND decisions on a table of count rates
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_band;

    localparam int Bands      = 16;
    localparam int CycleLimit = 3000;

    logic        clk     = 1'b0;
    logic        rst_n   = 1'b0;
    logic        enable  = 1'b0;
    logic [24:0] ratio   = '0;

    logic [2:0]  state, cause;
    logic        locked, lost_set, fail, pending, ramp_busy;
    logic [15:0] count_lo, count_hi;
    logic        req, ramp, restart;
    logic [24:0] word;
    logic        en, preset, cal, pump_en;
    logic [3:0]  band, trim;
    logic [1:0]  sel;
    logic [2:0]  icp;
    logic        ack;
    logic [11:0] div_count;

    vt_seq dut (
        .clk_i          (clk),
        .rst_ni         (rst_n),
        .enable_i       (enable),
        .relock_i       (1'b1),
        .ratio_i        (ratio),
        .ratio_write_i  (1'b0),
        .state_o        (state),
        .locked_o       (locked),
        .lost_set_o     (lost_set),
        .fail_o         (fail),
        .fail_cause_o   (cause),
        .pending_o      (pending),
        .ramp_busy_o    (ramp_busy),
        .count_lo_o     (count_lo),
        .count_hi_o     (count_hi),
        .req_o          (req),
        .word_o         (word),
        .ramp_o         (ramp),
        .ack_i          (ack),
        .div_count_i    (div_count),
        .holds_i        (3'd0),
        .slip_i         (1'b0),
        .lock_restart_o (restart),
        .early_i        (1'b0),
        .en_o           (en),
        .band_o         (band),
        .preset_o       (preset),
        .preset_sel_o   (sel),
        .trim_o         (trim),
        .icp_o          (icp),
        .cal_o          (cal),
        .pump_en_o      (pump_en)
    );

    always #10 clk = ~clk;

    // ==========================================================================
    // Divider domain stand-in
    // ==========================================================================

    // Commands are acknowledged four reference cycles after they are sent
    logic [3:0] req_delay = '0;

    always @(posedge clk) req_delay <= {req_delay[2:0], req};

    assign ack = req_delay[3];

    // div_out edges per reference cycle of each band at vmid, vlo and vhi, in
    // units of 2^-16, accumulated while the oscillator runs. A nonzero sixth
    // rate replaces the table during the sixth count of the search, as a count
    // taken again can differ.
    logic [31:0] rates [0:3*Bands-1];
    logic [31:0] sixth   = '0;
    logic [31:0] edges_q = '0;
    logic        sixth_count, origin_edge;

    assign sixth_count = sixth != 0 && dut.state_q == 3'd2 && dut.step_q == 4'd2
                      && dut.index_q == 3'd5;

    // With +align the edge phase is set to the given fraction of an edge as
    // each count takes its origin, so that a count reads floor(align + rate
    // times its length) exactly. Without it the phase runs on from enable.
    logic [15:0] align    = '0;
    logic        aligning = 1'b0;

    assign origin_edge = dut.meas_busy_q && !dut.meas_counting_q && dut.meas_timer_q == '0
                      && !dut.meas_start;

    always @(posedge clk) begin
        if (en) begin
            if (aligning && origin_edge)
                edges_q <= {edges_q[31:16], align}
                         + (sixth_count ? sixth : rates[int'(sel) * Bands + int'(band)]);
            else
                edges_q <= edges_q + (sixth_count ? sixth : rates[int'(sel) * Bands + int'(band)]);
        end
    end

    assign div_count = edges_q[27:16];

    // ==========================================================================
    // Record
    // ==========================================================================

    always @(posedge clk) begin
        if (dut.state_q == 3'd2 && dut.meas_done)
            $display("count %0d %0d %0d %0d", dut.step_q, dut.index_q, band, dut.meas_count);
    end

    initial begin
        string path;
        int    cycles;

        if (!$value$plusargs("ratio=%h", ratio)) $fatal(1, "no +ratio");
        if (!$value$plusargs("rates=%s", path)) $fatal(1, "no +rates");
        void'($value$plusargs("sixth=%h", sixth));
        if ($value$plusargs("align=%h", align)) aligning = 1'b1;
        $readmemh(path, rates);
        for (int i = 0; i < 3 * Bands; i++) begin
            if ($isunknown(rates[i])) $fatal(1, "rate %0d missing from %s", i, path);
        end

        #25 rst_n = 1'b1;
        @(negedge clk) enable = 1'b1;

        cycles = 0;
        while (state != 3'd2 && cycles < CycleLimit) begin
            @(posedge clk);
            cycles++;
        end
        while (state == 3'd2 && cycles < CycleLimit) begin
            @(posedge clk);
            cycles++;
        end
        #1;
        if (cycles >= CycleLimit) $fatal(1, "BAND did not end within %0d cycles", CycleLimit);

        $display("result %0d %0d %0d %0d %0d %0d %0d %0d %0d", state, cause, band, icp,
                 count_lo, count_hi, dut.retarget_lo_q, dut.retarget_hi_q, word[24:20]);
        $finish;
    end

endmodule
