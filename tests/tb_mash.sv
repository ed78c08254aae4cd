// ------------------------------------------------------------------------------
// tb_mash.sv : self-checking testbench for mash111
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_mash;

    localparam int     FracBits  = 20;
    localparam longint Unit      = 64'd1 << FracBits;
    localparam int     LongRun   = 1 << 16;
    localparam int     DumpCount = 512;
    localparam int     Latency   = 4;
    localparam int     Shuffles  = 4000;
    localparam int     PeriodMin = 16384;
    localparam int     PeriodRun = PeriodMin + 4096;

    logic        div_out = 1'b0;
    logic        rst_n   = 1'b0;
    logic        enable  = 1'b0;
    logic [4:0]  nint    = 5'd8;
    logic [19:0] frac    = '0;
    logic [4:0]  p;

    mash111 dut (
        .div_out (div_out),
        .rst_n   (rst_n),
        .enable  (enable),
        .nint    (nint),
        .frac    (frac),
        .p       (p)
    );

    // 50 MHz div_out
    always #10 div_out = ~div_out;

    int    failures = 0;
    int    dump_file;
    string dump_path;

    function automatic void fail(string message);
        failures++;
        $display("FAIL at %0t ns: %s", $time, message);
    endfunction

    // p is sampled on the falling edge, half a cycle after it was loaded
    task automatic next_p(output int value);
        @(negedge div_out);
        if ($isunknown(p)) fail($sformatf("p has unknown bits (%b)", p));
        value = p;
    endtask

    // ==========================================================================
    // Reset and start
    // ==========================================================================

    // Reset moves 3 ns after a falling edge so that it never races a rising edge
    task automatic start(int new_nint, int new_frac);
        int value;

        enable = 1'b0;
        nint   = 5'(new_nint);
        frac   = 20'(new_frac);
        #3 rst_n = 1'b0;
        repeat (3) next_p(value);
        if (value != new_nint) fail($sformatf("p = %0d in reset, expected Nint %0d", value, new_nint));

        #3 rst_n  = 1'b1;
        enable = 1'b1;

        // Two synchroniser stages, the registered enable and the pipeline
        repeat (3 + Latency) begin
            next_p(value);
            if (value != new_nint)
                fail($sformatf("p = %0d after reset release, expected Nint %0d", value, new_nint));
        end
    endtask

    task automatic dump_values(string label, int count, bit header = 1'b1);
        int value;

        if (header) $fdisplay(dump_file, "# %s %0d %0d", label, nint, frac);
        repeat (count) begin
            next_p(value);
            $fdisplay(dump_file, "%0d", value);
        end
    endtask

    // ==========================================================================
    // Long run
    // ==========================================================================

    // For Nint 8..16 the clamp never acts and the sum of p after K edges
    // differs from K * N by less than 2, so the bound is exact, not statistical.
    task automatic long_run(int new_nint, int new_frac, bit expect_clamp);
        int     value, lowest, highest;
        longint total, error;

        start(new_nint, new_frac);
        dump_values("case", DumpCount);

        total   = 0;
        lowest  = 31;
        highest = 0;
        repeat (LongRun) begin
            next_p(value);
            total += value;
            if (value < lowest)  lowest  = value;
            if (value > highest) highest = value;
            if (value < 5 || value > 20)
                fail($sformatf("p = %0d outside 5..20", value));
            if (value < new_nint - 3 || value > new_nint + 4)
                fail($sformatf("offset %0d outside -3..+4", value - new_nint));
        end

        error = total * Unit - longint'(LongRun) * (longint'(new_nint) * Unit + new_frac);

        if (!expect_clamp && (error > 2 * Unit || error < -2 * Unit))
            fail($sformatf("N = %0d + %0d/2^20: sum of p off by %0.3f",
                           new_nint, new_frac, real'(error) / real'(Unit)));
        if (expect_clamp && (highest != 20 || error >= 0))
            fail($sformatf("Nint %0d: clamp at 20 not seen (highest %0d)", new_nint, highest));

        $display("N = %2d + %7d/2^20  p %2d..%2d  mean error %9.6f",
                 new_nint, new_frac, lowest, highest,
                 real'(error) / real'(Unit) / real'(LongRun));
    endtask

    // ==========================================================================
    // Period
    // ==========================================================================

    // A p sequence of period L <= PeriodMin would equal itself shifted by L
    // over the whole record, so one differing pair for every lag up to
    // PeriodMin puts the period above it. Without the seed F = 18432 repeats
    // every 1024 cycles.
    task automatic period_check(int new_nint, int new_frac);
        int record [PeriodRun];
        int value, first;

        start(new_nint, new_frac);
        foreach (record[index]) begin
            next_p(value);
            record[index] = value;
        end

        for (int lag = 1; lag <= PeriodMin; lag++) begin
            first = -1;
            for (int index = 0; index + lag < PeriodRun && first < 0; index++) begin
                if (record[index] != record[index + lag]) first = index;
            end
            if (first < 0) begin
                fail($sformatf("N = %0d + %0d/2^20: p repeats after %0d cycles", new_nint, new_frac, lag));
                return;
            end
        end
        $display("N = %2d + %7d/2^20  p does not repeat within %0d cycles", new_nint, new_frac, PeriodMin);
    endtask

    // ==========================================================================
    // Random word and enable
    // ==========================================================================

    // Each line holds the enable, Nint and F applied before an edge and the p
    // loaded by it. The run starts with the modulator stopped and its
    // pipeline empty.
    task automatic shuffle();
        int value, seed;

        seed = 20261;
        start(12, 0);
        enable = 1'b0;
        repeat (4 + Latency) next_p(value);
        $fdisplay(dump_file, "# shuffle 0 0");
        repeat (Shuffles) begin
            if ($urandom(seed) % 16 == 0) enable = ~enable;
            if ($urandom(seed) % 8 == 0)  nint   = 5'(5 + $urandom(seed) % 16);
            if ($urandom(seed) % 4 == 0)  frac   = 20'($urandom(seed));
            $fwrite(dump_file, "%0d %0d %0d ", enable, nint, frac);
            next_p(value);
            $fdisplay(dump_file, "%0d", value);
        end
    endtask

    // ==========================================================================
    // Cases
    // ==========================================================================

    initial begin
        int value;

        if (!$value$plusargs("dump=%s", dump_path)) dump_path = "tb_mash_dump.txt";
        dump_file = $fopen(dump_path, "w");
        if (dump_file == 0) $fatal(1, "cannot open %s", dump_path);

        // Mean and range over the product range
        long_run(8,  0,       1'b0);
        long_run(8,  1049,    1'b0);
        long_run(8,  524288,  1'b0);
        long_run(12, 524289,  1'b0);
        long_run(12, 1038090, 1'b0);
        long_run(16, 1,       1'b0);
        long_run(16, 1038090, 1'b0);

        // Nint 17 lies outside the product range, so y = +4 must clamp to 20
        long_run(17, 1038090, 1'b1);

        // Recorded divider sequence, word changed without reset. The word
        // changes while the last values of the first word are in the pipeline.
        start(7, 660603);
        dump_values("sequence", 120 - Latency);
        nint = 5'd15;
        frac = 20'd639631;
        dump_values("sequence", Latency, 1'b0);
        $fdisplay(dump_file, "# sequence %0d %0d", nint, frac);
        dump_values("sequence", 120, 1'b0);

        // Enable low holds p at Nint
        start(12, 786432);
        repeat (40) next_p(value);
        enable = 1'b0;
        repeat (1 + Latency) next_p(value);
        repeat (32) begin
            next_p(value);
            if (value != 12) fail($sformatf("p = %0d with enable low, expected 12", value));
        end

        // Enable high restarts from the seed one edge later, and the first
        // value leaves the pipeline Latency edges after that
        enable = 1'b1;
        repeat (1 + Latency) begin
            next_p(value);
            if (value != 12) fail($sformatf("p = %0d after the enable edge, expected 12", value));
        end
        dump_values("case", 64);

        // Idle tones: the seeded sequence is long
        period_check(12, 18432);

        // Word and enable changed at random edges, for the cycle model
        shuffle();

        $fclose(dump_file);
        if (failures != 0) $fatal(1, "tb_mash: %0d failures", failures);
        $display("tb_mash: PASS");
        $finish;
    end

endmodule
