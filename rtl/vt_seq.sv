// ------------------------------------------------------------------------------
// vt_seq.sv : start-up, calibration and retarget sequencer
// ------------------------------------------------------------------------------

module vt_seq #(
    parameter int CountWidth        = 12,
    parameter int KvcoCountNominal  = 38,
    parameter int BiasCycles        = 50,
    parameter int BandSettleCycles  = 4,
    parameter int BandCountCycles   = 64,
    parameter int PresetCycles      = 70,
    parameter int KvcoCountCycles   = 128,
    parameter int BandLimitCycles   = 900,
    parameter int AcquireHolds      = 2,
    parameter int AcquireCycles     = 250,
    parameter int TrimBitCycles     = 64,
    parameter int TrimSettleCycles  = 32,
    parameter int TrimCalDropCycles = 64,
    parameter int TrimLimitCycles   = 350,
    parameter int RampCycles        = 132,
    parameter int RampLimitCycles   = 160,
    parameter int LockHolds         = 4,
    parameter int LockLimitCycles   = 256,
    parameter int DriftMargin       = 13
) (
    input  logic                  clk_i,
    input  logic                  rst_ni,

    // Registers
    input  logic                  enable_i,
    input  logic                  relock_i,
    input  logic [24:0]           ratio_i,
    input  logic                  ratio_write_i,
    output logic [2:0]            state_o,
    output logic                  locked_o,
    output logic                  lost_set_o,
    output logic                  fail_o,
    output logic [2:0]            fail_cause_o,
    output logic                  pending_o,
    output logic                  ramp_busy_o,
    output logic [15:0]           count_lo_o,
    output logic [15:0]           count_hi_o,

    // Divider domain command
    output logic                  req_o,
    output logic [24:0]           word_o,
    output logic                  ramp_o,
    input  logic                  ack_i,

    // Counts and flags
    input  logic [CountWidth-1:0] div_count_i,
    input  logic [2:0]            holds_i,
    input  logic                  slip_i,
    output logic                  lock_restart_o,
    input  logic                  early_i,

    // Analog controls
    output logic                  en_o,
    output logic [3:0]            band_o,
    output logic                  preset_o,
    output logic [1:0]            preset_sel_o,
    output logic [3:0]            trim_o,
    output logic [2:0]            icp_o,
    output logic                  cal_o,
    output logic                  pump_en_o
);

    typedef enum logic [2:0] {
        StReset   = 3'd0,
        StBias    = 3'd1,
        StBand    = 3'd2,
        StAcquire = 3'd3,
        StTrim    = 3'd4,
        StRamp    = 3'd5,
        StLocked  = 3'd6,
        StFailed  = 3'd7
    } state_e;

    typedef enum logic [2:0] {
        CauseNone    = 3'd0,
        CauseClock   = 3'd1,
        CauseBand    = 3'd2,
        CauseGain    = 3'd3,
        CauseAcquire = 3'd4,
        CauseTrim    = 3'd5,
        CauseLock    = 3'd6,
        CauseTimeout = 3'd7
    } cause_e;

    localparam logic [1:0] SelMid = 2'b00;
    localparam logic [1:0] SelLo  = 2'b01;
    localparam logic [1:0] SelHi  = 2'b10;

    localparam logic [3:0] BandReset = 4'd8;
    localparam logic [3:0] TrimReset = 4'd8;
    localparam logic [2:0] IcpReset  = 3'd2;

    // Pump current in steps of 4.08 uA / 64, I(code) = 11.4 + 4.08 * code uA
    localparam int IcpOffset  = 179;
    localparam int IcpSlope   = 64;
    localparam int IcpNominal = IcpOffset + IcpSlope * int'(IcpReset);


    // ==========================================================================
    // Command handshake
    // ==========================================================================

    logic ack_sync, busy;
    logic req_q, ramp_q;
    logic [24:0] word_q;

    vt_sync u_ack_sync (
        .clk_i  (clk_i),
        .rst_ni (rst_ni),
        .d_i    (ack_i),
        .q_o    (ack_sync)
    );

    assign busy = req_q ^ ack_sync;

    // The divider domain acknowledges a ramp as it starts, so its end is found
    // here by counting div_out edges from the acknowledgement.
    logic                  req_sent_q, sent;
    logic                  ramp_wait_q, ramp_run_q, ramp_busy;
    logic [CountWidth-1:0] ramp_origin_q;

    assign sent      = req_q ^ req_sent_q;
    assign ramp_busy = ramp_wait_q || ramp_run_q;

    always_ff @(posedge clk_i or negedge rst_ni) begin
        if (!rst_ni) begin
            req_sent_q    <= 1'b0;
            ramp_wait_q   <= 1'b0;
            ramp_run_q    <= 1'b0;
            ramp_origin_q <= '0;
        end else begin
            req_sent_q <= req_q;
            if (sent) begin
                ramp_wait_q <= ramp_q;
                ramp_run_q  <= 1'b0;
            end else if (ramp_wait_q && !busy) begin
                ramp_wait_q   <= 1'b0;
                ramp_run_q    <= 1'b1;
                ramp_origin_q <= div_count_i;
            end else if (ramp_run_q && (div_count_i - ramp_origin_q) >= CountWidth'(RampCycles)) begin
                ramp_run_q <= 1'b0;
            end
        end
    end

    // ==========================================================================
    // Edge count engine
    // ==========================================================================

    logic                  meas_start;
    logic [7:0]            meas_settle, meas_length;
    logic                  meas_busy_q, meas_counting_q, meas_done;
    logic [7:0]            meas_timer_q, meas_length_q;
    logic [CountWidth-1:0] meas_origin_q, meas_count;

    assign meas_count = div_count_i - meas_origin_q;
    assign meas_done  = meas_busy_q && meas_counting_q && (meas_timer_q == '0);

    always_ff @(posedge clk_i or negedge rst_ni) begin
        if (!rst_ni) begin
            meas_busy_q     <= 1'b0;
            meas_counting_q <= 1'b0;
            meas_timer_q    <= '0;
            meas_length_q   <= '0;
            meas_origin_q   <= '0;
        end else if (meas_start) begin
            meas_busy_q     <= 1'b1;
            meas_counting_q <= 1'b0;
            meas_timer_q    <= meas_settle - 1'b1;
            meas_length_q   <= meas_length;
        end else if (meas_busy_q) begin
            if (meas_timer_q != '0) begin
                meas_timer_q <= meas_timer_q - 1'b1;
            end else if (!meas_counting_q) begin
                meas_counting_q <= 1'b1;
                meas_origin_q   <= div_count_i;
                meas_timer_q    <= meas_length_q - 1'b1;
            end else begin
                meas_busy_q <= 1'b0;
            end
        end
    end

    // ==========================================================================
    // Ratio arithmetic
    // ==========================================================================

    state_e      state_q;
    logic [24:0] ratio_q;
    logic [4:0]  nint;

    assign nint = ratio_q[24:20];

    // Band count against 64 N / Nint, both sides times 64 Nint
    logic [22:0] band_scaled;
    logic [16:0] band_target;
    logic [23:0] band_error;
    logic        band_fast;

    assign band_scaled = ({11'd0, meas_count} * {18'd0, nint}) << 6;
    assign band_target = ratio_q[24:8];
    assign band_fast   = band_scaled >= 23'(band_target);
    assign band_error  = band_fast ? 24'(band_scaled - 23'(band_target))
                                   : 24'(23'(band_target) - band_scaled);

    // Band range from the preset counts, in 1/128 of the ratio
    logic [CountWidth-1:0] count_lo_q, count_hi_q;
    logic [16:0]           range_lo, range_hi;
    logic [11:0]           target_128;
    logic                  target_in_band;

    assign range_lo       = {5'd0, count_lo_q} * {12'd0, nint};
    assign range_hi       = {5'd0, count_hi_q} * {12'd0, nint};
    assign target_128     = ratio_q[24:13];
    assign target_in_band = (17'(target_128) >= range_lo) && (17'(target_128) <= range_hi);

    // Integer modulus for ACQUIRE and TRIM: the nearer integer, else the other
    logic [4:0] m_near, m_far;
    logic       near_in_band, far_in_band;

    assign m_near       = nint + 5'(ratio_q[19]);
    assign m_far        = ratio_q[19] ? nint : nint + 1'b1;
    assign near_in_band = (17'({m_near, 7'd0}) >= range_lo) && (17'({m_near, 7'd0}) <= range_hi);
    assign far_in_band  = (17'({m_far, 7'd0})  >= range_lo) && (17'({m_far, 7'd0})  <= range_hi);

    // Kvco count difference
    logic signed [CountWidth:0] kvco_diff;
    logic        [CountWidth-1:0] kvco_count;

    assign kvco_diff  = $signed({1'b0, count_hi_q}) - $signed({1'b0, count_lo_q});
    assign kvco_count = kvco_diff[CountWidth-1:0];

    // Pump code: I(code) * D * Nint nearest to I(nominal) * D(nominal) * N
    logic [2:0]  icp_trial_q;
    logic [9:0]  icp_level;
    logic [16:0] kvco_nint;
    logic [26:0] gain_trial;
    logic [26:0] gain_target;
    logic [26:0] gain_error;

    assign icp_level   = 10'(IcpOffset + IcpSlope * int'(icp_trial_q));
    assign kvco_nint   = {5'd0, kvco_count} * {12'd0, nint};
    assign gain_trial  = {17'd0, icp_level} * {10'd0, kvco_nint};
    assign gain_target = 27'((35'(IcpNominal * KvcoCountNominal) * 35'(ratio_q[24:12])) >> 8);
    assign gain_error  = (gain_trial >= gain_target) ? gain_trial - gain_target
                                                     : gain_target - gain_trial;

    // Retarget window, the measured range less the drift margin at each end
    logic [18:0] retarget_lo_q, retarget_hi_q;
    logic [18:0] retarget_lo, retarget_hi;
    logic [12:0] ratio_new_256;
    logic        retarget_inside;

    assign retarget_lo     = 19'((26'(range_lo) * 26'(256 + DriftMargin)) >> 7);
    assign retarget_hi     = 19'((26'(range_hi) * 26'(256 - DriftMargin)) >> 7);
    assign ratio_new_256   = ratio_i[24:12];
    assign retarget_inside = (19'(ratio_new_256) >= retarget_lo_q)
                          && (19'(ratio_new_256) <= retarget_hi_q);

    // ==========================================================================
    // Sequencer
    // ==========================================================================

    logic [10:0]           timer_q;
    logic [3:0]            step_q;
    logic [2:0]            index_q;
    logic [3:0]            sar_q, best_band_q;
    logic [23:0]           best_error_q;
    logic [26:0]           best_gain_q;
    logic [2:0]            best_icp_q;
    logic [7:0]            trim_cycle_q;
    logic [6:0]            early_count_q;
    logic [1:0]            trim_bit_q;
    logic                  declared_q, locked_q, pending_q, fail_q, failed_cmd_q;
    cause_e                cause_q;

    logic                  en_q, preset_q, cal_q, pump_q;
    logic [1:0]            sel_q;
    logic [3:0]            band_q, trim_q;
    logic [2:0]            icp_q;
    logic                  lost_q, restart_q;

    // SAR trial of the current bit, kept when the oscillator is still fast
    logic [3:0] band_bit, sar_next;

    assign band_bit = 4'b1000 >> index_q[1:0];
    assign sar_next = band_fast ? band_q : sar_q;

    // Trim decision on the early count of the last bit. Bit 3 is decided with
    // cal high; bits 2, 1 and 0 with cal low, where the pump's fixed charge
    // counts as in lock, and bit 2 settles longer because dropping cal moves
    // the lock point.
    logic [3:0] trim_bit, trim_kept;
    logic [6:0] early_total;
    logic [7:0] trim_length;

    assign trim_bit    = 4'b0001 << trim_bit_q;
    assign trim_length = (trim_bit_q == 2'd2) ? 8'(TrimBitCycles + TrimCalDropCycles)
                                              : 8'(TrimBitCycles);
    assign early_total = early_count_q + 7'(early_i);
    assign trim_kept   = (early_total >= 7'((TrimBitCycles - TrimSettleCycles) / 2))
                       ? trim_q : (trim_q & ~trim_bit);

    // Counts at vlo and vhi wait for the filter to reach the new preset
    always_comb begin
        meas_start  = 1'b0;
        meas_settle = 8'(BandSettleCycles);
        meas_length = 8'(BandCountCycles);
        if (state_q == StBand) begin
            if (step_q == 4'd1) meas_start = !busy;
            if (step_q == 4'd2 || step_q == 4'd3) meas_start = meas_done;
            if ((step_q == 4'd2 && index_q == 3'd5) || step_q == 4'd3) begin
                meas_settle = 8'(PresetCycles);
                meas_length = 8'(KvcoCountCycles);
            end
        end
    end

    always_ff @(posedge clk_i or negedge rst_ni) begin
        if (!rst_ni) begin
            state_q       <= StReset;
            step_q        <= '0;
            timer_q       <= '0;
            index_q       <= '0;
            ratio_q       <= '0;
            req_q         <= 1'b0;
            word_q        <= '0;
            ramp_q        <= 1'b0;
            sar_q         <= '0;
            best_band_q   <= BandReset;
            best_error_q  <= '0;
            best_gain_q   <= '0;
            best_icp_q    <= IcpReset;
            icp_trial_q   <= '0;
            count_lo_q    <= '0;
            count_hi_q    <= '0;
            retarget_lo_q <= '0;
            retarget_hi_q <= '0;
            trim_cycle_q  <= '0;
            trim_bit_q    <= '0;
            early_count_q <= '0;
            declared_q    <= 1'b0;
            locked_q      <= 1'b0;
            pending_q     <= 1'b0;
            fail_q        <= 1'b0;
            failed_cmd_q  <= 1'b0;
            cause_q       <= CauseNone;
            lost_q        <= 1'b0;
            restart_q     <= 1'b0;
            en_q          <= 1'b0;
            preset_q      <= 1'b1;
            sel_q         <= SelMid;
            pump_q        <= 1'b0;
            cal_q         <= 1'b0;
            band_q        <= BandReset;
            trim_q        <= TrimReset;
            icp_q         <= IcpReset;
        end else begin
            lost_q    <= 1'b0;
            restart_q <= 1'b0;
            timer_q   <= timer_q + 1'b1;

            if (ratio_write_i && state_q != StReset && state_q != StFailed) pending_q <= 1'b1;

            unique case (state_q)

                // ------------------------------------------------------------------
                // Idle until enabled, then take the ratio written before
                // ------------------------------------------------------------------
                StReset: begin
                    en_q      <= 1'b0;
                    preset_q  <= 1'b1;
                    sel_q     <= SelMid;
                    pump_q    <= 1'b0;
                    cal_q     <= 1'b0;
                    band_q    <= BandReset;
                    trim_q    <= TrimReset;
                    icp_q     <= IcpReset;
                    locked_q  <= 1'b0;
                    pending_q <= 1'b0;
                    if (enable_i) begin
                        ratio_q <= ratio_i;
                        fail_q  <= 1'b0;
                        cause_q <= CauseNone;
                        state_q <= StBias;
                        timer_q <= '0;
                        step_q  <= '0;
                    end
                end

                // ------------------------------------------------------------------
                // Bias and oscillator start, divider at Nint
                // ------------------------------------------------------------------
                StBias: begin
                    en_q <= 1'b1;
                    if (step_q == 4'd0 && !busy) begin
                        word_q <= {ratio_q[24:20], 20'd0};
                        ramp_q <= 1'b0;
                        req_q  <= !req_q;
                        step_q <= 4'd1;
                    end
                    if (timer_q == 11'(BiasCycles - 1)) begin
                        timer_q <= '0;
                        step_q  <= '0;
                        if (step_q == 4'd1 && !busy) begin
                            state_q <= StBand;
                        end else begin
                            state_q <= StFailed;
                            fail_q  <= 1'b1;
                            cause_q <= CauseClock;
                        end
                    end
                end

                // ------------------------------------------------------------------
                // Band search at vmid, then counts at vlo and vhi
                // ------------------------------------------------------------------
                StBand: begin
                    preset_q <= 1'b1;
                    pump_q   <= 1'b0;
                    cal_q    <= 1'b0;
                    locked_q <= 1'b0;
                    unique case (step_q)
                        4'd0: begin
                            sel_q <= SelMid;
                            if (!busy) begin
                                word_q <= {ratio_q[24:20], 20'd0};
                                ramp_q <= 1'b0;
                                req_q  <= !req_q;
                                step_q <= 4'd1;
                            end
                        end
                        4'd1: begin
                            if (!busy) begin
                                sar_q   <= '0;
                                index_q <= '0;
                                band_q  <= 4'b1000;
                                step_q  <= 4'd2;
                            end
                        end
                        4'd2: begin
                            if (meas_done) begin
                                if (index_q == '0 || band_error < best_error_q) begin
                                    best_error_q <= band_error;
                                    best_band_q  <= band_q;
                                end
                                index_q <= index_q + 1'b1;
                                if (index_q < 3'd4) sar_q <= sar_next;
                                unique case (index_q)
                                    3'd0, 3'd1, 3'd2: band_q <= sar_next | (band_bit >> 1);
                                    3'd3:             band_q <= sar_next;
                                    3'd4:             band_q <= (sar_q == 4'd15) ? 4'd14 : sar_q + 1'b1;
                                    default: begin
                                        band_q <= (index_q == '0 || band_error < best_error_q)
                                                ? band_q : best_band_q;
                                        sel_q  <= SelLo;
                                        step_q <= 4'd3;
                                    end
                                endcase
                            end
                        end
                        4'd3: begin
                            if (meas_done) begin
                                count_lo_q <= meas_count;
                                sel_q      <= SelHi;
                                step_q     <= 4'd4;
                            end
                        end
                        4'd4: begin
                            if (meas_done) begin
                                count_hi_q  <= meas_count;
                                sel_q       <= SelMid;
                                icp_trial_q <= '0;
                                step_q      <= 4'd5;
                            end
                        end
                        4'd5: begin
                            if (icp_trial_q == '0 || gain_error < best_gain_q) begin
                                best_gain_q <= gain_error;
                                best_icp_q  <= icp_trial_q;
                            end
                            icp_trial_q <= icp_trial_q + 1'b1;
                            if (icp_trial_q == 3'd7) step_q <= 4'd6;
                        end
                        default: begin
                            retarget_lo_q <= retarget_lo;
                            retarget_hi_q <= retarget_hi;
                            icp_q         <= best_icp_q;
                            timer_q       <= '0;
                            step_q        <= '0;
                            if (!target_in_band || !(near_in_band || far_in_band)) begin
                                state_q <= StFailed;
                                fail_q  <= 1'b1;
                                cause_q <= CauseBand;
                            end else if (kvco_diff <= 0) begin
                                state_q <= StFailed;
                                fail_q  <= 1'b1;
                                cause_q <= CauseGain;
                            end else begin
                                word_q  <= {near_in_band ? m_near : m_far, 20'd0};
                                state_q <= StAcquire;
                            end
                        end
                    endcase
                    if (timer_q == 11'(BandLimitCycles)) begin
                        state_q <= StFailed;
                        fail_q  <= 1'b1;
                        cause_q <= CauseTimeout;
                    end
                end

                // ------------------------------------------------------------------
                // Loop closed at the integer modulus, modulator off
                // ------------------------------------------------------------------
                StAcquire: begin
                    unique case (step_q)
                        4'd0: begin
                            if (!busy) begin
                                ramp_q <= 1'b0;
                                req_q  <= !req_q;
                                step_q <= 4'd1;
                            end
                        end
                        4'd1: begin
                            if (!busy) begin
                                preset_q  <= 1'b0;
                                pump_q    <= 1'b1;
                                restart_q <= 1'b1;
                                step_q    <= 4'd2;
                            end
                        end
                        default: begin
                            if (holds_i >= 3'(AcquireHolds) && !restart_q) begin
                                state_q       <= StTrim;
                                timer_q       <= '0;
                                step_q        <= '0;
                                cal_q         <= 1'b1;
                                trim_q        <= 4'b1000;
                                trim_bit_q    <= 2'd3;
                                trim_cycle_q  <= '0;
                                early_count_q <= '0;
                            end
                        end
                    endcase
                    if (timer_q == 11'(AcquireCycles - 1)) begin
                        if (!(step_q == 4'd2 && holds_i >= 3'(AcquireHolds) && !restart_q)) begin
                            state_q  <= StFailed;
                            fail_q   <= 1'b1;
                            cause_q  <= CauseAcquire;
                            preset_q <= 1'b1;
                            pump_q   <= 1'b0;
                        end
                    end
                end

                // ------------------------------------------------------------------
                // Successive approximation of the UP trim on the early flag
                // ------------------------------------------------------------------
                StTrim: begin
                    trim_cycle_q <= trim_cycle_q + 1'b1;
                    if (trim_cycle_q >= trim_length - 8'(TrimBitCycles - TrimSettleCycles)) begin
                        early_count_q <= early_total;
                    end
                    if (trim_cycle_q == trim_length - 1'b1) begin
                        trim_cycle_q  <= '0;
                        early_count_q <= '0;
                        if (trim_bit_q != 2'd0) begin
                            trim_q     <= trim_kept | (trim_bit >> 1);
                            trim_bit_q <= trim_bit_q - 1'b1;
                            if (trim_bit_q == 2'd3) cal_q <= 1'b0;
                        end else begin
                            trim_q  <= trim_kept;
                            cal_q   <= 1'b0;
                            timer_q <= '0;
                            step_q  <= '0;
                            if (trim_kept == 4'd0 || trim_kept == 4'd15) begin
                                state_q  <= StFailed;
                                fail_q   <= 1'b1;
                                cause_q  <= CauseTrim;
                                preset_q <= 1'b1;
                                pump_q   <= 1'b0;
                            end else begin
                                state_q <= StRamp;
                            end
                        end
                    end
                    if (timer_q == 11'(TrimLimitCycles)) begin
                        state_q  <= StFailed;
                        fail_q   <= 1'b1;
                        cause_q  <= CauseTimeout;
                        preset_q <= 1'b1;
                        pump_q   <= 1'b0;
                        cal_q    <= 1'b0;
                    end
                end

                // ------------------------------------------------------------------
                // Modulator on, word ramps from M to N
                // ------------------------------------------------------------------
                StRamp: begin
                    unique case (step_q)
                        4'd0: begin
                            if (!busy) begin
                                word_q <= ratio_q;
                                ramp_q <= 1'b1;
                                req_q  <= !req_q;
                                step_q <= 4'd1;
                            end
                        end
                        default: begin
                            if (!busy && !sent && !ramp_busy) begin
                                state_q    <= StLocked;
                                timer_q    <= '0;
                                step_q     <= '0;
                                restart_q  <= 1'b1;
                                declared_q <= 1'b0;
                            end
                        end
                    endcase
                    if (timer_q == 11'(RampLimitCycles)) begin
                        state_q  <= StFailed;
                        fail_q   <= 1'b1;
                        cause_q  <= CauseTimeout;
                        preset_q <= 1'b1;
                        pump_q   <= 1'b0;
                    end
                end

                // ------------------------------------------------------------------
                // Lock watch and retargets
                // ------------------------------------------------------------------
                StLocked: begin
                    if (!locked_q && holds_i >= 3'(LockHolds) && !restart_q) begin
                        locked_q   <= 1'b1;
                        declared_q <= 1'b1;
                    end

                    if (locked_q && slip_i) begin
                        locked_q <= 1'b0;
                        lost_q   <= 1'b1;
                        if (relock_i) begin
                            state_q <= StBand;
                            timer_q <= '0;
                            step_q  <= '0;
                        end
                    end else if (locked_q && pending_q && !busy && !sent && !ramp_busy) begin
                        pending_q <= 1'b0;
                        ratio_q   <= ratio_i;
                        if (retarget_inside) begin
                            word_q <= ratio_i;
                            ramp_q <= 1'b1;
                            req_q  <= !req_q;
                        end else begin
                            locked_q <= 1'b0;
                            state_q  <= StBand;
                            timer_q  <= '0;
                            step_q   <= '0;
                        end
                    end

                    if (!declared_q && timer_q == 11'(LockLimitCycles)) begin
                        state_q  <= StFailed;
                        fail_q   <= 1'b1;
                        cause_q  <= CauseLock;
                        preset_q <= 1'b1;
                        pump_q   <= 1'b0;
                        locked_q <= 1'b0;
                        step_q   <= '0;
                    end
                end

                // ------------------------------------------------------------------
                // Loop open at the preset, codes held for readback
                // ------------------------------------------------------------------
                default: begin
                    preset_q  <= 1'b1;
                    sel_q     <= SelMid;
                    pump_q    <= 1'b0;
                    cal_q     <= 1'b0;
                    locked_q  <= 1'b0;
                    pending_q <= 1'b0;
                    if (!failed_cmd_q && !busy) begin
                        word_q       <= {ratio_q[24:20], 20'd0};
                        ramp_q       <= 1'b0;
                        req_q        <= !req_q;
                        failed_cmd_q <= 1'b1;
                    end
                end
            endcase

            if (state_q != StFailed) failed_cmd_q <= 1'b0;

            if (!enable_i && state_q != StReset) begin
                state_q <= StReset;
                timer_q <= '0;
                step_q  <= '0;
            end
        end
    end

    // ==========================================================================
    // Outputs
    // ==========================================================================

    assign state_o        = state_q;
    assign locked_o       = locked_q;
    assign lost_set_o     = lost_q;
    assign fail_o         = fail_q;
    assign fail_cause_o   = cause_q;
    assign pending_o      = pending_q;
    assign ramp_busy_o    = ramp_busy;
    assign count_lo_o     = 16'(count_lo_q);
    assign count_hi_o     = 16'(count_hi_q);
    assign lock_restart_o = restart_q;

    assign req_o  = req_q;
    assign word_o = word_q;
    assign ramp_o = ramp_q;

    assign en_o         = en_q;
    assign band_o       = band_q;
    assign preset_o     = preset_q;
    assign preset_sel_o = sel_q;
    assign trim_o       = trim_q;
    assign icp_o        = icp_q;
    assign cal_o        = cal_q;
    assign pump_en_o    = pump_q;

endmodule
