// ------------------------------------------------------------------------------
// vt_ramp.sv : divider-domain ratio ramp, modulator and edge counter
// ------------------------------------------------------------------------------

// Kept as its own module through synthesis, so that ABC maps it against its
// own longest path and not against the deeper logic of the reference domain.
(* keep_hierarchy *)
module vt_ramp #(
    parameter int          CountWidth = 12,
    parameter int          RampShift  = 6,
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
    //
    // The ramp_* registers load through their adders only on every second edge
    // counted from the last command, so the SDC times the paths among them as
    // two-cycle multicycle paths. The step is formed two edges after a command,
    // and the word first moves two edges later and reaches the target 130
    // edges after the command.
    logic        [24:0]          ramp_word_q, ramp_target_q, ramp_step_q;
    logic signed [25:0]          distance;
    logic        [24:0]          word_stepped;
    logic        [RampShift-1:0] steps_left_q;
    logic                        ramping_q, stepping_q, tick_q, last_q, mash_on_q;

    assign distance     = $signed({1'b0, ramp_target_q}) - $signed({1'b0, ramp_word_q});
    assign word_stepped = ramp_word_q + ramp_step_q;

    always_ff @(posedge clk_div_i or negedge rst_div_n) begin
        if (!rst_div_n) begin
            req_seen_q    <= 1'b0;
            ack_q         <= 1'b0;
            ramp_word_q   <= WordReset;
            ramp_target_q <= WordReset;
            ramp_step_q   <= '0;
            steps_left_q  <= '0;
            ramping_q     <= 1'b0;
            stepping_q    <= 1'b0;
            tick_q        <= 1'b0;
            last_q        <= 1'b0;
            mash_on_q     <= 1'b0;
        end else if (command) begin
            req_seen_q    <= req_sync;
            ack_q         <= req_sync;
            ramp_target_q <= word_i;
            stepping_q    <= 1'b0;
            tick_q        <= 1'b0;
            last_q        <= 1'b0;
            if (ramp_i) begin
                steps_left_q <= RampShift'(RampSteps - 1);
                ramping_q    <= 1'b1;
                mash_on_q    <= 1'b1;
            end else begin
                ramp_word_q <= word_i;
                ramping_q   <= 1'b0;
                mash_on_q   <= 1'b0;
            end
        end else if (ramping_q) begin
            tick_q <= !tick_q;
            if (tick_q) begin
                if (!stepping_q) begin
                    ramp_step_q <= 25'(distance >>> RampShift);
                    stepping_q  <= 1'b1;
                end else if (last_q) begin
                    ramp_word_q <= ramp_target_q;
                    ramping_q   <= 1'b0;
                end else begin
                    ramp_word_q  <= word_stepped;
                    steps_left_q <= steps_left_q - 1'b1;
                    last_q       <= steps_left_q == RampShift'(1);
                end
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
        .nint    (ramp_word_q[24:20]),
        .frac    (ramp_word_q[19:0]),
        .p       (p_mash)
    );

    // The modulator's own output flop has no reset, and the divider takes p as
    // soon as the oscillator starts, which can be before any div_out edge. p is
    // therefore retimed through a flop with an asynchronous reset, which holds
    // Nint of the reset word while the domain's reset is low.
    logic [4:0] p_q;

    always_ff @(posedge clk_div_i or negedge rst_div_n) begin
        if (!rst_div_n) p_q <= WordReset[24:20];
        else            p_q <= p_mash;
    end

    assign p_o = p_q;

endmodule
