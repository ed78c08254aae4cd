// ------------------------------------------------------------------------------
// tb_ramp.sv : vt_ramp word ramp and command handshake
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_ramp;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        req   = 1'b0;
    logic        ramp  = 1'b0;
    logic [24:0] word  = {5'd12, 20'd0};
    logic        ack;
    logic [11:0] gray;
    logic [4:0]  p;

    vt_ramp dut (
        .clk_div_i    (clk),
        .rst_ni       (rst_n),
        .req_i        (req),
        .word_i       (word),
        .ramp_i       (ramp),
        .ack_o        (ack),
        .count_gray_o (gray),
        .p_o          (p)
    );

    always #3 clk = ~clk;

    // One line an edge: edge number, word, modulator enable, acknowledge
    int edge_number = 0;

    always @(posedge clk) begin
        #0.1;
        edge_number++;
        $display("edge %0d %0d %0d %0d", edge_number, dut.ramp_word_q, dut.mash_on_q, ack);
    end

    // ==========================================================================
    // Two-cycle ramp paths
    // ==========================================================================
    // The SDC times the paths among ramp_word_q, ramp_step_q and ramp_target_q
    // in two div_out cycles. A load of ramp_word_q or ramp_step_q through the
    // adders must therefore come on an edge after one at which none of the
    // three changed, and never on the edge after another such load. A command
    // loads from word_i, outside these paths, on the edge that toggles ack.
    // Loads are seen as changes of value, so every ramp of this bench steps by
    // a nonzero amount.
    logic [24:0] word_seen = '0, step_seen = '0, target_seen = '0;
    logic        ack_seen = 1'b0, sources_moved = 1'b0, adder_loaded = 1'b0;
    int          adder_loads = 0, path_failures = 0;

    always @(posedge clk) begin
        logic taken, word_moved, step_moved, target_moved, adder_load;

        #0.1;
        taken        = ack != ack_seen;
        word_moved   = dut.ramp_word_q != word_seen;
        step_moved   = dut.ramp_step_q != step_seen;
        target_moved = dut.ramp_target_q != target_seen;
        adder_load   = !taken && (word_moved || step_moved);

        if (adder_load) begin
            adder_loads++;
            if (adder_loaded) begin
                path_failures++;
                $display("FAIL edge %0d: ramp registers loaded on two consecutive edges", edge_number);
            end else if (sources_moved) begin
                path_failures++;
                $display("FAIL edge %0d: ramp registers loaded one edge after their sources moved",
                         edge_number);
            end
        end

        adder_loaded  = adder_load;
        sources_moved = word_moved || step_moved || target_moved;
        word_seen     = dut.ramp_word_q;
        step_seen     = dut.ramp_step_q;
        target_seen   = dut.ramp_target_q;
        ack_seen      = ack;
    end

    // A command toggles req with the word held, as the reference domain does
    task automatic command(input logic [24:0] new_word, input logic new_ramp);
        @(negedge clk);
        word = new_word;
        ramp = new_ramp;
        req  = !req;
        $display("command %0d %0d %0d", edge_number, new_word, new_ramp);
    endtask

    initial begin
        int start, target, second;

        if (!$value$plusargs("start=%d", start))   $fatal(1, "no +start");
        if (!$value$plusargs("target=%d", target)) $fatal(1, "no +target");
        if (!$value$plusargs("second=%d", second)) $fatal(1, "no +second");

        #10 rst_n = 1'b1;
        repeat (4) @(posedge clk);

        // Direct load, a whole ramp, then two ramps ended by a new one, one
        // edge apart in their step phase
        command(25'(start), 1'b0);
        repeat (12) @(posedge clk);
        command(25'(target), 1'b1);
        repeat (150) @(posedge clk);
        command(25'(second), 1'b1);
        repeat (41) @(posedge clk);
        command(25'(start), 1'b1);
        repeat (150) @(posedge clk);
        command(25'(second), 1'b1);
        repeat (40) @(posedge clk);
        command(25'(target), 1'b1);
        repeat (150) @(posedge clk);

        $display("ramp paths: %0d adder loads, %0d failures", adder_loads, path_failures);
        if (path_failures != 0) $fatal(1, "tb_ramp: %0d two-cycle path failures", path_failures);
        $finish;
    end

endmodule
