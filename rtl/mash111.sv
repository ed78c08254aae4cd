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
    // Pipelined accumulator cascade
    // ==========================================================================
    // Stage k adds one div_out cycle after stage k-1, so every stage carries
    // its own copy of the running flag and of Nint, and the carries are
    // delayed to line up before the recombination. p then equals the
    // unpipelined modulator's output three div_out cycles later.

    // Stage 1
    logic [FracBits-1:0] acc1;
    logic [FracBits:0]   sum1;
    logic                stage1_c1, stage1_run;
    logic [4:0]          stage1_nint;

    assign sum1 = {1'b0, acc1} + {1'b0, frac};

    always_ff @(posedge div_out or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            acc1       <= '0;
            stage1_c1  <= 1'b0;
            stage1_run <= 1'b0;
        end else begin
            stage1_run <= running;
            if (running) begin
                acc1      <= sum1[FracBits-1:0];
                stage1_c1 <= sum1[FracBits];
            end else begin
                acc1      <= '0;
                stage1_c1 <= 1'b0;
            end
        end
    end

    always_ff @(posedge div_out) stage1_nint <= nint;

    // Stage 2
    logic [FracBits-1:0] acc2;
    logic [FracBits:0]   sum2;
    logic                stage2_run;
    logic                stage2_c1, stage2_c2, stage2_c2_d1;
    logic [4:0]          stage2_nint;

    assign sum2 = {1'b0, acc2} + {1'b0, acc1};

    always_ff @(posedge div_out or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            acc2         <= '0;
            stage2_c1    <= 1'b0;
            stage2_c2    <= 1'b0;
            stage2_c2_d1 <= 1'b0;
            stage2_run   <= 1'b0;
        end else begin
            stage2_run <= stage1_run;
            if (stage1_run) begin
                acc2         <= sum2[FracBits-1:0];
                stage2_c1    <= stage1_c1;
                stage2_c2    <= sum2[FracBits];
                stage2_c2_d1 <= stage2_c2;
            end else begin
                acc2         <= '0;
                stage2_c1    <= 1'b0;
                stage2_c2    <= 1'b0;
                stage2_c2_d1 <= 1'b0;
            end
        end
    end

    always_ff @(posedge div_out) stage2_nint <= stage1_nint;

    // Stage 3, with the first-order part of the recombination added to Nint
    logic [FracBits-1:0] acc3;
    logic [FracBits:0]   sum3;
    logic                stage3_run;
    logic                stage3_c3, stage3_c3_d1, stage3_c3_d2;
    logic signed [6:0]   stage3_base;

    assign sum3 = {1'b0, acc3} + {1'b0, acc2};

    always_ff @(posedge div_out or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            acc3         <= '0;
            stage3_c3    <= 1'b0;
            stage3_c3_d1 <= 1'b0;
            stage3_c3_d2 <= 1'b0;
            stage3_run   <= 1'b0;
        end else begin
            stage3_run <= stage2_run;
            if (stage2_run) begin
                acc3         <= sum3[FracBits-1:0];
                stage3_c3    <= sum3[FracBits];
                stage3_c3_d1 <= stage3_c3;
                stage3_c3_d2 <= stage3_c3_d1;
            end else begin
                acc3         <= '0;
                stage3_c3    <= 1'b0;
                stage3_c3_d1 <= 1'b0;
                stage3_c3_d2 <= 1'b0;
            end
        end
    end

    // Nint + c1 + (1 - z^-1) c2, from Nint - 1 to Nint + 2
    always_ff @(posedge div_out) begin
        stage3_base <= $signed({2'b00, stage2_nint})
                     + $signed({6'd0, stage2_c1})
                     + $signed({6'd0, stage2_c2}) - $signed({6'd0, stage2_c2_d1});
    end

    // ==========================================================================
    // Recombination, clamp and output register
    // ==========================================================================

    // modulus = Nint + c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3
    logic signed [6:0] modulus;
    logic        [4:0] p_next;

    assign modulus = stage3_base
                   + $signed({6'd0, stage3_c3}) - $signed({5'd0, stage3_c3_d1, 1'b0})
                   + $signed({6'd0, stage3_c3_d2});

    // Clamp to the divider range
    assign p_next = (modulus < 7'(PMin)) ? PMin[4:0]
                  : (modulus > 7'(PMax)) ? PMax[4:0]
                  : modulus[4:0];

    // p carries no asynchronous reset because its reset value is Nint, an
    // input. While the last stage is not running it loads Nint directly, so p
    // is known one edge into reset and follows Nint without the pipeline delay.
    always_ff @(posedge div_out) begin
        if (stage3_run) p <= p_next;
        else            p <= nint;
    end

endmodule
