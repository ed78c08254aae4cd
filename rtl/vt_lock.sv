// ------------------------------------------------------------------------------
// vt_lock.sv : divider edge count and phase lock detector
// ------------------------------------------------------------------------------

module vt_lock #(
    parameter int CountWidth  = 12,
    parameter int WindowShift = 5,
    parameter int HoldMax     = 7
) (
    input  logic                  clk_i,
    input  logic                  rst_ni,
    input  logic [CountWidth-1:0] div_gray_i,
    input  logic                  restart_i,
    output logic [CountWidth-1:0] div_count_o,
    output logic [2:0]            holds_o,
    output logic                  slip_o
);

    // ==========================================================================
    // Divider count in the reference domain
    // ==========================================================================

    logic [CountWidth-1:0] gray_sync, decoded, div_count_q;

    vt_sync #(
        .Width (CountWidth)
    ) u_gray_sync (
        .clk_i  (clk_i),
        .rst_ni (rst_ni),
        .d_i    (div_gray_i),
        .q_o    (gray_sync)
    );

    // Bit i is the XOR of Gray bits i and above, formed as a prefix tree
    always_comb begin
        decoded = gray_sync;
        for (int level = 0; level < $clog2(CountWidth); level++) begin
            decoded = decoded ^ (decoded >> (1 << level));
        end
    end

    // The sequencer takes the decoded count as it is, so that its band counts
    // keep their timing. The lock detector registers it, and the phase too.
    always_ff @(posedge clk_i or negedge rst_ni) begin
        if (!rst_ni) div_count_q <= '0;
        else         div_count_q <= decoded;
    end

    assign div_count_o = decoded;

    // ==========================================================================
    // Reference count and windows
    // ==========================================================================

    logic [CountWidth-1:0]  ref_count_q;
    logic [WindowShift-1:0] window_q;
    logic                   window_end;

    always_ff @(posedge clk_i or negedge rst_ni) begin
        if (!rst_ni) begin
            ref_count_q <= '0;
            window_q    <= '0;
        end else begin
            ref_count_q <= ref_count_q + 1'b1;
            window_q    <= window_q + 1'b1;
        end
    end

    assign window_end = &window_q;

    // ==========================================================================
    // Phase hold
    // ==========================================================================

    // The difference of the two counts is the phase in reference periods plus
    // a constant. Sampled at an edge that coincides with div_out it reads one
    // of two neighbours, which the hold band of +-1 absorbs.
    logic        [CountWidth-1:0] phase_q, anchor_q;
    logic signed [CountWidth-1:0] drift;
    logic                         anchored_q, holding;
    logic        [2:0]            holds_q;

    assign drift   = $signed(phase_q - anchor_q);
    assign holding = (drift[CountWidth-1:1] == '0) || (&drift);

    always_ff @(posedge clk_i or negedge rst_ni) begin
        if (!rst_ni) begin
            phase_q    <= '0;
            anchor_q   <= '0;
            anchored_q <= 1'b0;
            holds_q    <= '0;
            slip_o     <= 1'b0;
        end else begin
            slip_o  <= 1'b0;
            phase_q <= ref_count_q - div_count_q;
            if (restart_i) begin
                anchored_q <= 1'b0;
                holds_q    <= '0;
            end else if (window_end) begin
                if (!anchored_q || !holding) begin
                    anchor_q   <= phase_q;
                    anchored_q <= 1'b1;
                    holds_q    <= '0;
                    slip_o     <= anchored_q;
                end else if (holds_q != 3'(HoldMax)) begin
                    holds_q <= holds_q + 1'b1;
                end
            end
        end
    end

    assign holds_o = holds_q;

endmodule
