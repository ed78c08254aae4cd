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

        // Direct load, a whole ramp, then a ramp ended by a new one
        command(25'(start), 1'b0);
        repeat (12) @(posedge clk);
        command(25'(target), 1'b1);
        repeat (150) @(posedge clk);
        command(25'(second), 1'b1);
        repeat (41) @(posedge clk);
        command(25'(start), 1'b1);
        repeat (150) @(posedge clk);
        $finish;
    end

endmodule
