// ------------------------------------------------------------------------------
// mash111.sv : third-order MASH 1-1-1 divider modulus generator
// ------------------------------------------------------------------------------

module mash111 (
    input  logic        div_out,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [4:0]  nint,
    input  logic [19:0] frac,
    output logic [4:0]  p
);

    localparam int                FracBits = 20;
    localparam logic signed [5:0] PMin     = 6'sd5;
    localparam logic signed [5:0] PMax     = 6'sd20;

    // ==========================================================================
    // Reset synchroniser
    // ==========================================================================

    logic [1:0] reset_sync;
    logic       rst_sync_n;

    always_ff @(posedge div_out or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_sync_n = reset_sync[1];

    // Enable is registered so that the synchronised reset is used only as an
    // asynchronous reset. The modulator starts one div_out cycle after enable.
    logic running;

    always_ff @(posedge div_out or negedge rst_sync_n) begin
        if (!rst_sync_n) running <= 1'b0;
        else             running <= enable;
    end

    // ==========================================================================
    // Accumulator cascade
    // ==========================================================================

    logic [FracBits-1:0] acc1, acc2, acc3;
    logic [FracBits-1:0] next1, next2, next3;
    logic                c1, c2, c3;

    assign {c1, next1} = {1'b0, acc1} + {1'b0, frac};
    assign {c2, next2} = {1'b0, acc2} + {1'b0, next1};
    assign {c3, next3} = {1'b0, acc3} + {1'b0, next2};

    // Carry history
    logic c2_d1, c3_d1, c3_d2;

    always_ff @(posedge div_out or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            acc1  <= '0;
            acc2  <= '0;
            acc3  <= '0;
            c2_d1 <= 1'b0;
            c3_d1 <= 1'b0;
            c3_d2 <= 1'b0;
        end else if (!running) begin
            acc1  <= '0;
            acc2  <= '0;
            acc3  <= '0;
            c2_d1 <= 1'b0;
            c3_d1 <= 1'b0;
            c3_d2 <= 1'b0;
        end else begin
            acc1  <= next1;
            acc2  <= next2;
            acc3  <= next3;
            c2_d1 <= c2;
            c3_d1 <= c3;
            c3_d2 <= c3_d1;
        end
    end

    // ==========================================================================
    // Noise-cancelling recombination
    // ==========================================================================

    // y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3, from -3 to +4
    logic signed [3:0] y;
    logic signed [5:0] modulus;
    logic        [4:0] p_next;

    assign y = $signed({3'b000, c1})
             + $signed({3'b000, c2}) - $signed({3'b000, c2_d1})
             + $signed({3'b000, c3}) - $signed({2'b00, c3_d1, 1'b0})
             + $signed({3'b000, c3_d2});

    assign modulus = $signed({1'b0, nint}) + 6'(y);

    // Clamp to the divider range
    assign p_next = (modulus < PMin) ? PMin[4:0]
                  : (modulus > PMax) ? PMax[4:0]
                  : modulus[4:0];

    // ==========================================================================
    // Output register
    // ==========================================================================

    // p carries no asynchronous reset because its reset value is Nint, an
    // input. It loads Nint on every div_out edge while reset or disabled.
    always_ff @(posedge div_out) begin
        if (running) p <= p_next;
        else         p <= nint;
    end

endmodule
