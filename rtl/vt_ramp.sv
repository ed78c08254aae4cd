// ------------------------------------------------------------------------------
// vt_ramp.sv : divider-domain ratio ramp, modulator and edge counter
// ------------------------------------------------------------------------------

module vt_ramp #(
    parameter int          CountWidth = 12,
    parameter int          RampShift  = 7,
    parameter logic [24:0] WordReset  = {5'd12, 20'd0}
) (
    input  logic                  clk_div_i,
    input  logic                  rst_ni,

    // Command from the reference domain, held while req_i differs from ack_o.
    // A command is acknowledged when taken, and a new one ends a running ramp.
    input  logic                  req_i,
    input  logic [24:0]           word_i,
    input  logic                  ramp_i,
    output logic                  ack_o,

    output logic [CountWidth-1:0] count_gray_o,
    output logic [4:0]            p_o
);

    localparam int RampSteps = 1 << RampShift;

    logic rst_div_n;

    vt_reset_sync u_reset_sync (
        .clk_i  (clk_div_i),
        .rst_ni (rst_ni),
        .rst_no (rst_div_n)
    );

    // ==========================================================================
    // Edge counter
    // ==========================================================================

    logic [CountWidth-1:0] count_q, count_next;

    assign count_next = count_q + 1'b1;

    always_ff @(posedge clk_div_i or negedge rst_div_n) begin
        if (!rst_div_n) begin
            count_q      <= '0;
            count_gray_o <= '0;
        end else begin
            count_q      <= count_next;
            count_gray_o <= count_next ^ (count_next >> 1);
        end
    end

    // ==========================================================================
    // Command handshake
    // ==========================================================================

    logic req_sync, req_seen_q, ack_q;
    logic command;

    vt_sync u_req_sync (
        .clk_i  (clk_div_i),
        .rst_ni (rst_div_n),
        .d_i    (req_i),
        .q_o    (req_sync)
    );

    assign command = req_sync ^ req_seen_q;

    // ==========================================================================
    // Word ramp
    // ==========================================================================

    // The word is held with 20 fraction bits and ramps in equal steps, so the
    // integer part changes by a carry and never by a jump of the modulator mean.
    logic        [24:0]          word_q, target_q;
    logic signed [25:0]          step_q, distance;
    logic        [RampShift-1:0] steps_left_q;
    logic                        ramping_q, mash_on_q;

    assign distance = $signed({1'b0, word_i}) - $signed({1'b0, word_q});

    always_ff @(posedge clk_div_i or negedge rst_div_n) begin
        if (!rst_div_n) begin
            req_seen_q   <= 1'b0;
            ack_q        <= 1'b0;
            word_q       <= WordReset;
            target_q     <= WordReset;
            step_q       <= '0;
            steps_left_q <= '0;
            ramping_q    <= 1'b0;
            mash_on_q    <= 1'b0;
        end else if (command) begin
            req_seen_q <= req_sync;
            ack_q      <= req_sync;
            target_q   <= word_i;
            if (ramp_i) begin
                step_q       <= distance >>> RampShift;
                steps_left_q <= RampShift'(RampSteps - 1);
                ramping_q    <= 1'b1;
                mash_on_q    <= 1'b1;
            end else begin
                word_q    <= word_i;
                ramping_q <= 1'b0;
                mash_on_q <= 1'b0;
            end
        end else if (ramping_q) begin
            if (steps_left_q == '0) begin
                word_q    <= target_q;
                ramping_q <= 1'b0;
            end else begin
                word_q       <= 25'($signed({1'b0, word_q}) + step_q);
                steps_left_q <= steps_left_q - 1'b1;
            end
        end
    end

    assign ack_o = ack_q;

    // ==========================================================================
    // Modulator
    // ==========================================================================

    logic [4:0] p_mash;

    mash111 u_mash (
        .div_out (clk_div_i),
        .rst_n   (rst_ni),
        .enable  (mash_on_q),
        .nint    (word_q[24:20]),
        .frac    (word_q[19:0]),
        .p       (p_mash)
    );

    // The modulator's own output flop has no reset, and the divider takes p as
    // soon as the oscillator starts, which can be before any div_out edge has
    // cleared the flops of this domain. p is therefore retimed through a flop
    // that resets and is forced to its reset value while the domain's reset is
    // low, whatever state the flops powered up in.
    logic [4:0] p_q;

    always_ff @(posedge clk_div_i or negedge rst_div_n) begin
        if (!rst_div_n) p_q <= WordReset[24:20];
        else            p_q <= p_mash;
    end

    assign p_o = rst_div_n ? p_q : WordReset[24:20];

endmodule
