// ------------------------------------------------------------------------------
// mash111.sv : third-order MASH 1-1-1 divider modulus generator
// ------------------------------------------------------------------------------

// Kept as its own module through synthesis, so that ABC maps it against its
// own longest path and not against the deeper logic of the reference domain.
(* keep_hierarchy *)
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
    // Pipelined accumulator cascade
    // ==========================================================================
    // Each accumulator adds its low ten bits on one div_out edge and its high
    // ten bits, with the low half's carry, on the next. A stage starts its low
    // half as the stage before ends its high half, so every stage and the
    // recombination carry their own copy of the running flag, and the carries
    // and Nint are delayed to line up. p then equals the unpipelined
    // modulator's output four div_out cycles later.

    localparam int Half = FracBits / 2;

    logic [3:0] run_q;

    always_ff @(posedge div_out or negedge rst_sync_n) begin
        if (!rst_sync_n) run_q <= '0;
        else             run_q <= {run_q[2:0], running};
    end

    // Stage 1. Its accumulator restarts from an odd seed, 1 in its least
    // significant bit, whenever the modulator stops. The seed leaves the mean
    // unchanged, and without it a word such as F = 18432 repeats every 1024
    // cycles and leaves idle tones inside the loop bandwidth.
    localparam logic [Half-1:0] Seed = Half'(1);

    logic [Half-1:0] acc1_lo, acc1_hi, frac_hi_q;
    logic [Half:0]   sum1_lo, sum1_hi;
    logic            carry1_q, c1_q, c1_d1;

    assign sum1_lo = {1'b0, acc1_lo} + {1'b0, frac[Half-1:0]};
    assign sum1_hi = 11'(({1'b0, acc1_hi, 1'b1} + {1'b0, frac_hi_q, carry1_q}) >> 1);

    always_ff @(posedge div_out or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            acc1_lo   <= Seed;
            carry1_q  <= 1'b0;
            acc1_hi   <= '0;
            c1_q      <= 1'b0;
            c1_d1     <= 1'b0;
        end else begin
            if (running) begin
                acc1_lo  <= sum1_lo[Half-1:0];
                carry1_q <= sum1_lo[Half];
            end else begin
                acc1_lo  <= Seed;
                carry1_q <= 1'b0;
            end
            if (run_q[0]) begin
                acc1_hi <= sum1_hi[Half-1:0];
                c1_q    <= sum1_hi[Half];
            end else begin
                acc1_hi <= '0;
                c1_q    <= 1'b0;
            end
            c1_d1 <= c1_q;
        end
    end

    // Stage 2
    logic [Half-1:0] acc2_lo, acc2_hi;
    logic [Half:0]   sum2_lo, sum2_hi;
    logic            carry2_q, c2_q, c2_d1;

    assign sum2_lo = {1'b0, acc2_lo} + {1'b0, acc1_lo};
    assign sum2_hi = 11'(({1'b0, acc2_hi, 1'b1} + {1'b0, acc1_hi, carry2_q}) >> 1);

    always_ff @(posedge div_out or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            acc2_lo  <= '0;
            carry2_q <= 1'b0;
            acc2_hi  <= '0;
            c2_q     <= 1'b0;
            c2_d1    <= 1'b0;
        end else begin
            if (run_q[0]) begin
                acc2_lo  <= sum2_lo[Half-1:0];
                carry2_q <= sum2_lo[Half];
            end else begin
                acc2_lo  <= '0;
                carry2_q <= 1'b0;
            end
            if (run_q[1]) begin
                acc2_hi <= sum2_hi[Half-1:0];
                c2_q    <= sum2_hi[Half];
                c2_d1   <= c2_q;
            end else begin
                acc2_hi <= '0;
                c2_q    <= 1'b0;
                c2_d1   <= 1'b0;
            end
        end
    end

    // Stage 3
    logic [Half-1:0] acc3_lo, acc3_hi;
    logic [Half:0]   sum3_lo, sum3_hi;
    logic            carry3_q, c3_q, c3_d1, c3_d2;

    assign sum3_lo = {1'b0, acc3_lo} + {1'b0, acc2_lo};
    assign sum3_hi = 11'(({1'b0, acc3_hi, 1'b1} + {1'b0, acc2_hi, carry3_q}) >> 1);

    always_ff @(posedge div_out or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            acc3_lo  <= '0;
            carry3_q <= 1'b0;
            acc3_hi  <= '0;
            c3_q     <= 1'b0;
            c3_d1    <= 1'b0;
            c3_d2    <= 1'b0;
        end else begin
            if (run_q[1]) begin
                acc3_lo  <= sum3_lo[Half-1:0];
                carry3_q <= sum3_lo[Half];
            end else begin
                acc3_lo  <= '0;
                carry3_q <= 1'b0;
            end
            if (run_q[2]) begin
                acc3_hi <= sum3_hi[Half-1:0];
                c3_q    <= sum3_hi[Half];
                c3_d1   <= c3_q;
                c3_d2   <= c3_d1;
            end else begin
                acc3_hi <= '0;
                c3_q    <= 1'b0;
                c3_d1   <= 1'b0;
                c3_d2   <= 1'b0;
            end
        end
    end

    // High half of F for stage 1, Nint to the recombination, and
    // Nint + c1 + (1 - z^-1) c2, from Nint - 1 to Nint + 2, beside stage 3
    logic [4:0]        nint_q [3];
    logic signed [6:0] base_q;

    always_ff @(posedge div_out) begin
        frac_hi_q <= frac[FracBits-1:Half];
        nint_q[0] <= nint;
        nint_q[1] <= nint_q[0];
        nint_q[2] <= nint_q[1];
        base_q    <= $signed({2'b00, nint_q[2]})
                   + $signed({6'd0, c1_d1})
                   + $signed({6'd0, c2_q}) - $signed({6'd0, c2_d1});
    end

    // ==========================================================================
    // Recombination, clamp and output register
    // ==========================================================================

    // modulus = Nint + c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3
    logic signed [6:0] modulus;
    logic        [4:0] p_next;

    assign modulus = base_q
                   + $signed({6'd0, c3_q}) - $signed({5'd0, c3_d1, 1'b0})
                   + $signed({6'd0, c3_d2});

    // Clamp to the divider range
    assign p_next = (modulus < 7'(PMin)) ? PMin[4:0]
                  : (modulus > 7'(PMax)) ? PMax[4:0]
                  : modulus[4:0];

    // p carries no asynchronous reset because its reset value is Nint, an
    // input. While the last stage is not running it loads Nint directly, so p
    // is known one edge into reset and follows Nint without the pipeline delay.
    always_ff @(posedge div_out) begin
        if (run_q[3]) p <= p_next;
        else          p <= nint;
    end

endmodule
