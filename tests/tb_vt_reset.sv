// ------------------------------------------------------------------------------
// tb_vt_reset.sv : unknown outputs of vt_ctrl after reset
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_vt_reset;

    logic        clk_ref   = 1'b0;
    logic        clk_div   = 1'b0;
    logic        rst_n;
    logic        psel      = 1'b0;
    logic        penable   = 1'b0;
    logic        pwrite    = 1'b0;
    logic [7:0]  paddr     = 8'h00;
    logic [31:0] pwdata    = '0;
    logic        early     = 1'b0;
    logic        div_running = 1'b0;

    logic [31:0] prdata;
    logic        pready, pslverr;
    logic [4:0]  p;
    logic        en, preset, cal, pump_en, locked, fail;
    logic [3:0]  band, trim;
    logic [1:0]  preset_sel;
    logic [2:0]  icp;

    vt_ctrl dut (
        .clk_ref_i    (clk_ref),
        .rst_ni       (rst_n),
        .psel_i       (psel),
        .penable_i    (penable),
        .pwrite_i     (pwrite),
        .paddr_i      (paddr),
        .pwdata_i     (pwdata),
        .prdata_o     (prdata),
        .pready_o     (pready),
        .pslverr_o    (pslverr),
        .clk_div_i    (clk_div),
        .p_o          (p),
        .early_i      (early),
        .en_o         (en),
        .band_o       (band),
        .preset_o     (preset),
        .preset_sel_o (preset_sel),
        .trim_o       (trim),
        .icp_o        (icp),
        .cal_o        (cal),
        .pump_en_o    (pump_en),
        .locked_o     (locked),
        .fail_o       (fail)
    );

    always #10 clk_ref = ~clk_ref;

    // Oscillator off through reset, as en is low
    always #9.3 if (div_running) clk_div = ~clk_div;

    // ==========================================================================
    // Unknown bits of every output
    // ==========================================================================

    int unknowns = 0;

    function automatic int count_unknown(input logic [31:0] value, input int width);
        int total = 0;
        for (int i = 0; i < width; i++) begin
            if (value[i] === 1'bx || value[i] === 1'bz) total++;
        end
        return total;
    endfunction

    task automatic check(input string moment);
        int found;
        found = count_unknown(prdata, 32) + count_unknown({31'd0, pready}, 1)
              + count_unknown({31'd0, pslverr}, 1) + count_unknown({27'd0, p}, 5)
              + count_unknown({31'd0, en}, 1) + count_unknown({28'd0, band}, 4)
              + count_unknown({31'd0, preset}, 1) + count_unknown({30'd0, preset_sel}, 2)
              + count_unknown({28'd0, trim}, 4) + count_unknown({29'd0, icp}, 3)
              + count_unknown({31'd0, cal}, 1) + count_unknown({31'd0, pump_en}, 1)
              + count_unknown({31'd0, locked}, 1) + count_unknown({31'd0, fail}, 1);
        $display("unknown output bits %s: %0d", moment, found);
        if (found != 0) begin
            $display("  prdata %b pready %b pslverr %b p %b en %b band %b preset %b sel %b",
                     prdata, pready, pslverr, p, en, band, preset, preset_sel);
            $display("  trim %b icp %b cal %b pump_en %b locked %b fail %b",
                     trim, icp, cal, pump_en, locked, fail);
        end
        unknowns += found;
    endtask

    // ==========================================================================
    // Sequence
    // ==========================================================================

    // Reset falls from unknown, which the asynchronous resets see as an edge
    initial begin
        #2  rst_n = 1'b0;
        #93 rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);
        #1 check("after reset, divider clock idle");

        for (int address = 0; address <= 16; address += 4) begin
            paddr = 8'(address);
            #1 check($sformatf("reading 0x%02h", address));
        end
        paddr = 8'h00;

        div_running = 1'b1;
        repeat (8) @(posedge clk_ref);
        #1 check("after divider clock start");

        $display("logic.reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
