// ------------------------------------------------------------------------------
// tb_vt_loop.sv : vt_ctrl around a behavioural loop, development testbench
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

module tb_vt_loop;

    localparam real TRef    = 20.0;
    localparam real Vdd     = 1.8;
    localparam real FTop    = 1000.0e-3;   // band 0 at vmid, GHz
    localparam real BandR   = 0.93;
    localparam real KvRel   = 0.33;        // per volt, relative to the band centre
    localparam real Icp0    = 20.0e-6;
    localparam real R2      = 19.9e3;
    localparam real C2      = 25.6e-12;
    localparam real C1      = 1.1e-12;

    real mismatch  = 0.06;                 // UP current error before trim
    real band_skew = 1.0;                  // scales every band

    logic        clk_ref = 1'b0;
    logic        clk_div = 1'b0;
    logic        rst_n;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready, pslverr;
    logic [4:0]  p;
    logic        early = 1'b0;
    logic        en, preset, cal, pump_en, locked, fail;
    logic [3:0]  band, trim;
    logic [1:0]  preset_sel;
    logic [2:0]  icp;

    vt_ctrl dut (
        .clk_ref_i (clk_ref), .rst_ni (rst_n),
        .psel_i (psel), .penable_i (penable), .pwrite_i (pwrite),
        .paddr_i (paddr), .pwdata_i (pwdata), .prdata_o (prdata),
        .pready_o (pready), .pslverr_o (pslverr),
        .clk_div_i (clk_div), .p_o (p), .early_i (early),
        .en_o (en), .band_o (band), .preset_o (preset), .preset_sel_o (preset_sel),
        .trim_o (trim), .icp_o (icp), .cal_o (cal), .pump_en_o (pump_en),
        .locked_o (locked), .fail_o (fail)
    );

    // ==========================================================================
    // Loop
    // ==========================================================================

    real vint = 0.9, vprop = 0.0;
    real t_ref_last = 0.0, t_div_last = 0.0;
    int  pfd = 0;                           // +1 ref waiting, -1 div waiting
    real t_pfd;
    real f_out;

    function automatic real vctrl();
        if (preset) begin
            case (preset_sel)
                2'b01:   return Vdd / 4.0;
                2'b10:   return 3.0 * Vdd / 4.0;
                default: return Vdd / 2.0;
            endcase
        end
        return vint + vprop;
    endfunction

    function automatic real fvco(real v);
        real fc = band_skew * FTop * (BandR ** band);
        return fc * (1.0 + KvRel * (v - Vdd / 2.0));
    endfunction

    function automatic real icp_amps();
        return (11.4e-6 + 4.08e-6 * icp) * Icp0 / 19.56e-6;
    endfunction

    // Pulse pair of one comparison, charge into C2 and a proportional kick
    task automatic pump(real lead_ref);
        real t_on, iup, idn, q;
        if (!pump_en || preset) return;
        t_on = cal ? 2.0 : 0.35;
        iup  = icp_amps() * (1.0 + mismatch) * (1.0 + 0.025 * (int'(trim) - 8));
        idn  = icp_amps();
        q    = lead_ref >= 0.0 ? iup * (lead_ref + t_on) - idn * t_on
                               : iup * t_on - idn * (-lead_ref + t_on);
        q    = q * 1.0e-9;
        vint  = vint + q / C2;
        vprop = q * R2 / (TRef * 1.0e-9);
        if (vint < 0.0) vint = 0.0;
        if (vint > Vdd) vint = Vdd;
    endtask

    always #(TRef / 2.0) clk_ref = ~clk_ref;

    always @(posedge clk_ref) begin
        if (pfd == -1) begin
            early <= 1'b0;
            pump(-($realtime - t_pfd));
            pfd = 0;
        end else begin
            pfd = 1;
            t_pfd = $realtime;
        end
        if (preset) vint = vctrl();
    end

    always @(posedge clk_div) begin
        if (pfd == 1) begin
            early <= 1'b1;
            pump($realtime - t_pfd);
            pfd = 0;
        end else begin
            pfd = -1;
            t_pfd = $realtime;
        end
    end

    // Divider: a word sampled before edge k sets the cycle from edge k+1 on
    int  p_pipe = 12;
    real period;
    initial begin
        forever begin
            if (!en) begin
                clk_div = 1'b0;
                @(posedge en);
            end
            f_out  = fvco(vctrl());
            vprop  = 0.0;
            period = p_pipe / f_out;
            p_pipe = p;
            #(period / 2.0) clk_div = 1'b1;
            #(period / 2.0) clk_div = 1'b0;
        end
    end

    // ==========================================================================
    // APB
    // ==========================================================================

    task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
        @(posedge clk_ref);
        psel <= 1'b1; pwrite <= 1'b1; paddr <= address; pwdata <= data;
        @(posedge clk_ref);
        penable <= 1'b1;
        @(posedge clk_ref);
        psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
    endtask

    task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
        @(posedge clk_ref);
        psel <= 1'b1; pwrite <= 1'b0; paddr <= address;
        @(posedge clk_ref);
        penable <= 1'b1;
        #1 data = prdata;
        @(posedge clk_ref);
        psel <= 1'b0; penable <= 1'b0;
    endtask

    function automatic logic [31:0] ratio_word(real n);
        int  nint = $floor(n);
        return {7'd0, 5'(nint), 20'($rtoi((n - nint) * 1048576.0))};
    endfunction

    task automatic show(string label);
        logic [31:0] status, codes, counts;
        apb_read(8'h08, status);
        apb_read(8'h0C, codes);
        apb_read(8'h10, counts);
        $display("%9.3f us %s: state %0d locked %0d lost %0d fail %0d cause %0d pend %0d ramp %0d band %0d trim %0d icp %0d lo %0d hi %0d f %.4f GHz v %.3f",
                 $realtime / 1000.0, label, status[2:0], status[4], status[5], status[6],
                 status[10:8], status[11], status[12], codes[3:0], codes[7:4], codes[10:8],
                 counts[15:0], counts[31:16], f_out, vctrl());
    endtask

    real t_enable;
    real target;

    task automatic wait_lock(real limit_us);
        real t0 = $realtime;
        while (!locked && !fail && ($realtime - t0) < limit_us * 1000.0) @(posedge clk_ref);
    endtask

    string scenario = "cold";
    logic [31:0] word;

    initial begin
        #2 rst_n = 1'b0;
        #50 rst_n = 1'b1;
        target = 8.3;
        void'($value$plusargs("n=%f", target));
        void'($value$plusargs("case=%s", scenario));
        void'($value$plusargs("mismatch=%f", mismatch));
        void'($value$plusargs("skew=%f", band_skew));
        apb_write(8'h04, ratio_word(target));
        t_enable = $realtime;
        apb_write(8'h00, 32'h3);
        if (scenario == "trimwrite") begin
            wait (dut.state == 3'd4);
            apb_write(8'h04, ratio_word(target * 1.03));
            show("write in TRIM");
        end
        wait_lock(60.0);
        show("cold start");
        $display("lock time %.2f us, target %.4f GHz", ($realtime - t_enable) / 1000.0, target * 0.05);
        #5000;
        show("5 us later");
        if (scenario == "cold" || scenario == "trimwrite") begin
            apb_write(8'h04, ratio_word(target * 1.04));
            show("after write");
            #5000;
            show("retarget +4%");
        end
        if (scenario == "chain") begin
            apb_write(8'h04, ratio_word(target * 1.03));
            #100;
            apb_write(8'h04, ratio_word(target * 1.06));
            show("after two writes");
            #8000;
            show("chained +3% +3%");
            apb_write(8'h04, ratio_word(target * 1.03));
            #100;
            apb_write(8'h04, ratio_word(target));
            #8000;
            show("chained -3% -3%");
        end
        if (scenario == "slip") begin
            band_skew = band_skew * 1.25;
            #20000;
            show("after oscillator jump");
            wait_lock(60.0);
            show("relocked");
        end
        $finish;
    end

    always @(posedge dut.u_seq.lost_q) $display("%9.3f us loss of lock", $realtime / 1000.0);
    always @(dut.state) $display("%9.3f us state %0d", $realtime / 1000.0, dut.state);

endmodule
