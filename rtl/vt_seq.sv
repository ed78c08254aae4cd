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
    parameter int RampCycles        = 134,
    parameter int RampLimitCycles   = 160,
    parameter int LockHolds         = 7,
    parameter int LockLimitCycles   = 352,
    parameter int DriftMargin       = 21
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
    logic [CountWidth-1:0] ramp_end_q, ramp_left;

    // The ramp ends when the count passes its start by RampCycles, which the
    // sign of one subtraction shows
    assign ramp_left = div_count_i - ramp_end_q;

    assign sent      = req_q ^ req_sent_q;
    assign ramp_busy = ramp_wait_q || ramp_run_q;

    always_ff @(posedge clk_i or negedge rst_ni) begin
        if (!rst_ni) begin
            req_sent_q    <= 1'b0;
            ramp_wait_q   <= 1'b0;
            ramp_run_q    <= 1'b0;
            ramp_end_q    <= '0;
        end else begin
            req_sent_q <= req_q;
            if (sent) begin
                ramp_wait_q <= ramp_q;
                ramp_run_q  <= 1'b0;
            end else if (ramp_wait_q && !busy) begin
                ramp_wait_q   <= 1'b0;
                ramp_run_q    <= 1'b1;
                ramp_end_q    <= div_count_i + CountWidth'(RampCycles);
            end else if (ramp_run_q && !ramp_left[CountWidth-1]) begin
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
    // The arithmetic does one addition or one compare a cycle, and the band
    // search acts on one subtraction as each count ends.

    state_e      state_q;
    logic [24:0] ratio_q;
    logic [4:0]  nint;

    assign nint = ratio_q[24:20];

    // Serial multiplier, one addition a cycle. It forms every product of
    // BAND: the band counts, the ranges and the Kvco count times Nint, the gain
    // target, the first pump trial and both ends of the retarget window.
    localparam int GainFactor = IcpNominal * KvcoCountNominal;

    typedef enum logic [3:0] {
        JobBand     = 4'd0,
        JobTarget   = 4'd1,
        JobRangeLo  = 4'd2,
        JobWindowLo = 4'd3,
        JobRangeHi  = 4'd4,
        JobKvco     = 4'd5,
        JobTrial    = 4'd6,
        JobWindowHi = 4'd7,
        JobNone     = 4'd8
    } job_e;

    job_e        job_next_q, job_q;
    logic [26:0] serial_operand_q, serial_sum_q;
    logic [15:0] serial_factor_q;
    logic        serial_busy, serial_done;

    assign serial_busy = job_q != JobNone;
    assign serial_done = serial_busy && (serial_factor_q == '0);

    // Serial divider by 64 Nint, restoring, one subtraction a cycle. Quotients
    // of 2048 and more read as 2047, beyond any count of this domain.
    typedef enum logic [1:0] {
        DivNone = 2'd0,
        DivFast = 2'd1,
        DivLow  = 2'd2,
        DivHigh = 2'd3
    } division_e;

    division_e          div_job_q;
    logic [23:0]        div_rest_q;
    logic [21:0]        div_shifted_q;
    logic [11:0]        div_quotient_q;
    logic [3:0]         div_steps_q;
    logic signed [24:0] div_trial;
    logic [10:0]        div_result;
    logic               div_done;

    assign div_trial  = $signed({1'b0, div_rest_q}) - $signed({3'd0, div_shifted_q});
    assign div_result = div_quotient_q[11] ? 11'd2047 : div_quotient_q[10:0];
    assign div_done   = (div_job_q != DivNone) && (div_steps_q == '0);

    // Band count against 64 N / Nint, both sides times 64 Nint. The band is
    // fast when the count reaches ceil(N 4096 / 64 Nint), and the last trial
    // beats the best when its count lies in [low, high). Each threshold is
    // added to the count's origin beforehand, so that a count is judged by
    // the sign of one subtraction as it ends. The difference stays within
    // 2^11, since no count of 64 cycles reaches 2^10 at 175 MHz.
    logic [16:0]           band_target;
    logic [10:0]           fast_count_q, low_count_q, high_count_q;
    logic [CountWidth-1:0] fast_mark_q, low_mark_q, high_mark_q;
    logic [CountWidth-1:0] fast_left, low_left, high_left;
    logic                  band_fast, band_better;

    assign band_target = ratio_q[24:8];
    assign fast_left   = div_count_i - fast_mark_q;
    assign low_left    = div_count_i - low_mark_q;
    assign high_left   = div_count_i - high_mark_q;
    assign band_fast   = !fast_left[CountWidth-1];
    assign band_better = !low_left[CountWidth-1] && high_left[CountWidth-1];

    // Error of each band count, formed after the count for the best band
    typedef enum logic [3:0] {
        ErrorIdle     = 4'd0,
        ErrorProduct  = 4'd1,
        ErrorDiffer   = 4'd2,
        ErrorSelect   = 4'd3,
        ErrorCompare  = 4'd4,
        ErrorLow      = 4'd5,
        ErrorLowWait  = 4'd6,
        ErrorHigh     = 4'd7,
        ErrorHighWait = 4'd8
    } error_e;

    error_e             error_step_q;
    logic [3:0]         band_measured_q;
    logic [2:0]         band_index_q;
    logic [16:0]        band_product_q;
    logic signed [24:0] band_diff_q;
    logic [23:0]        band_error_q, best_error_q;
    logic [16:0]        target_less_q;
    logic signed [24:0] low_numerator;

    assign low_numerator = $signed({8'd0, band_target}) - $signed({1'b0, best_error_q});

    // Band range from the preset counts, in 1/256 of the ratio. Each count is
    // taken at the middle of its unit, as 2 count + 1 half counts, and not at
    // its truncated value.
    logic [CountWidth-1:0] count_lo_q, count_hi_q;
    logic [17:0]           range_lo_q, range_hi_q;
    logic [12:0]           target_256;
    logic                  target_low_q, target_high_q;
    logic                  near_low_q, near_high_q, far_low_q, far_high_q;
    logic                  target_in_band, near_in_band, far_in_band;

    assign target_256 = ratio_q[24:12];

    // Integer modulus for ACQUIRE and TRIM: the nearer integer, else the other
    logic [4:0] m_near, m_far;

    assign m_near         = nint + 5'(ratio_q[19]);
    assign m_far          = ratio_q[19] ? nint : nint + 1'b1;
    assign target_in_band = target_low_q && target_high_q;
    assign near_in_band   = near_low_q && near_high_q;
    assign far_in_band    = far_low_q && far_high_q;

    // Kvco count difference
    logic signed [CountWidth:0] kvco_diff_q;

    // Pump code: I(code) * D * Nint nearest to I(nominal) * D(nominal) * N.
    // The factor D * Nint is registered once and the trial for each code
    // steps from the last by 64 D Nint.
    logic [16:0]        kvco_nint_q;
    logic [26:0]        gain_target_q, gain_trial_q;
    logic signed [27:0] gain_diff_q;
    logic [26:0]        gain_error_q, best_gain_q;
    logic [2:0]         icp_trial_q, diff_icp_q, error_icp_q;
    logic               trial_run_q, diff_valid_q, error_valid_q, gain_done_q;

    // Retarget window, the measured range less the drift margin at each end
    logic [18:0] retarget_lo_q, retarget_hi_q;
    logic [12:0] ratio_new_256;
    logic        retarget_inside_q;

    assign ratio_new_256 = ratio_i[24:12];

    // ==========================================================================
    // Sequencer
    // ==========================================================================

    logic [10:0]           timer_q;
    logic [3:0]            step_q;
    logic [2:0]            index_q;
    logic [3:0]            sar_q, best_band_q;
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
            count_lo_q    <= '0;
            count_hi_q    <= '0;
            range_lo_q    <= '0;
            range_hi_q    <= '0;
            target_low_q  <= 1'b0;
            target_high_q <= 1'b0;
            near_low_q    <= 1'b0;
            near_high_q   <= 1'b0;
            far_low_q     <= 1'b0;
            far_high_q    <= 1'b0;
            job_next_q    <= JobNone;
            job_q         <= JobNone;
            serial_operand_q <= '0;
            serial_factor_q  <= '0;
            serial_sum_q  <= '0;
            div_job_q     <= DivNone;
            div_rest_q    <= '0;
            div_shifted_q <= '0;
            div_quotient_q <= '0;
            div_steps_q   <= '0;
            fast_count_q  <= '0;
            low_count_q   <= '0;
            high_count_q  <= '0;
            fast_mark_q   <= '0;
            low_mark_q    <= '0;
            high_mark_q   <= '0;
            error_step_q  <= ErrorIdle;
            band_measured_q <= '0;
            band_index_q  <= '0;
            band_product_q <= '0;
            band_diff_q   <= '0;
            band_error_q  <= '0;
            target_less_q <= '0;
            kvco_diff_q   <= '0;
            kvco_nint_q   <= '0;
            gain_target_q <= '0;
            gain_trial_q  <= '0;
            gain_diff_q   <= '0;
            gain_error_q  <= '0;
            icp_trial_q   <= '0;
            diff_icp_q    <= '0;
            error_icp_q   <= '0;
            trial_run_q   <= 1'b0;
            diff_valid_q  <= 1'b0;
            error_valid_q <= 1'b0;
            gain_done_q   <= 1'b0;
            retarget_lo_q <= '0;
            retarget_hi_q <= '0;
            retarget_inside_q <= 1'b0;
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

            // Registered compares and differences of the ratio arithmetic
            target_less_q     <= band_target - 1'b1;
            kvco_diff_q       <= $signed({1'b0, count_hi_q}) - $signed({1'b0, count_lo_q});
            target_low_q      <= 18'(target_256) >= range_lo_q;
            target_high_q     <= 18'(target_256) <= range_hi_q;
            near_low_q        <= 18'({m_near, 8'd0}) >= range_lo_q;
            near_high_q       <= 18'({m_near, 8'd0}) <= range_hi_q;
            far_low_q         <= 18'({m_far, 8'd0}) >= range_lo_q;
            far_high_q        <= 18'({m_far, 8'd0}) <= range_hi_q;
            retarget_inside_q <= (19'(ratio_new_256) >= retarget_lo_q)
                              && (19'(ratio_new_256) <= retarget_hi_q);

            // Count thresholds, moved with the origin of the running count
            fast_mark_q <= meas_origin_q + CountWidth'(fast_count_q);
            low_mark_q  <= meas_origin_q + CountWidth'(low_count_q);
            high_mark_q <= meas_origin_q + CountWidth'(high_count_q);

            // Serial multiplier, and the result of the job that ends
            if (serial_busy && !serial_done) begin
                if (serial_factor_q[0]) serial_sum_q <= serial_sum_q + serial_operand_q;
                serial_operand_q <= serial_operand_q << 1;
                serial_factor_q  <= serial_factor_q >> 1;
            end
            if (serial_done) begin
                job_q <= JobNone;
                unique case (job_q)
                    JobBand:     band_product_q <= serial_sum_q[16:0];
                    JobTarget:   gain_target_q  <= serial_sum_q >> 8;
                    JobRangeLo:  range_lo_q     <= serial_sum_q[17:0];
                    JobWindowLo: retarget_lo_q  <= serial_sum_q[26:8];
                    JobRangeHi:  range_hi_q     <= serial_sum_q[17:0];
                    JobKvco:     kvco_nint_q    <= serial_sum_q[16:0];
                    JobTrial: begin
                        gain_trial_q <= serial_sum_q;
                        icp_trial_q  <= '0;
                        trial_run_q  <= 1'b1;
                    end
                    default:     retarget_hi_q  <= serial_sum_q[26:8];
                endcase
            end

            // Serial divider, and the threshold that ends
            if (div_job_q != DivNone && div_steps_q != '0) begin
                if (!div_trial[24]) div_rest_q <= div_trial[23:0];
                div_quotient_q <= {div_quotient_q[10:0], !div_trial[24]};
                div_shifted_q  <= div_shifted_q >> 1;
                div_steps_q    <= div_steps_q - 1'b1;
            end
            if (div_done) begin
                div_job_q <= DivNone;
                unique case (div_job_q)
                    DivFast: fast_count_q <= div_result;
                    DivLow:  low_count_q  <= (div_result == 11'd2047) ? div_result : div_result + 1'b1;
                    default: high_count_q <= (div_result == 11'd2047) ? div_result : div_result + 1'b1;
                endcase
            end

            // Error of the last band count and the best band so far. After the
            // fifth count the bounds of a better count follow from the best
            // error: |64 Nint c - T| < E holds for c in [low, high).
            unique case (error_step_q)
                ErrorProduct: if (serial_done) error_step_q <= ErrorDiffer;
                ErrorDiffer: begin
                    band_diff_q  <= $signed({1'b0, band_product_q, 6'd0}) - $signed({8'd0, band_target});
                    error_step_q <= ErrorSelect;
                end
                ErrorSelect: begin
                    band_error_q <= band_diff_q[24] ? 24'(-band_diff_q) : band_diff_q[23:0];
                    error_step_q <= ErrorCompare;
                end
                ErrorCompare: begin
                    if (band_index_q == '0 || band_error_q < best_error_q) begin
                        best_error_q <= band_error_q;
                        best_band_q  <= band_measured_q;
                    end
                    if (band_index_q == 3'd4) error_step_q <= ErrorLow;
                    else                      error_step_q <= ErrorIdle;
                end
                ErrorLow: begin
                    if (low_numerator[24]) begin
                        low_count_q  <= '0;
                        error_step_q <= ErrorHigh;
                    end else begin
                        div_job_q      <= DivLow;
                        div_rest_q     <= low_numerator[23:0];
                        div_shifted_q  <= {nint, 17'd0};
                        div_quotient_q <= '0;
                        div_steps_q    <= 4'd12;
                        error_step_q   <= ErrorLowWait;
                    end
                end
                ErrorLowWait: if (div_done) error_step_q <= ErrorHigh;
                ErrorHigh: begin
                    div_job_q      <= DivHigh;
                    div_rest_q     <= 24'(target_less_q) + best_error_q;
                    div_shifted_q  <= {nint, 17'd0};
                    div_quotient_q <= '0;
                    div_steps_q    <= 4'd12;
                    error_step_q   <= ErrorHighWait;
                end
                ErrorHighWait: if (div_done) error_step_q <= ErrorIdle;
                default: ;
            endcase

            // Gain trials: the difference of one code, the error of the one
            // before and the compare of the one before that
            diff_valid_q <= trial_run_q;
            if (trial_run_q) begin
                gain_diff_q  <= $signed({1'b0, gain_trial_q}) - $signed({1'b0, gain_target_q});
                gain_trial_q <= gain_trial_q + 27'({kvco_nint_q, 6'd0});
                diff_icp_q   <= icp_trial_q;
                icp_trial_q  <= icp_trial_q + 1'b1;
                if (icp_trial_q == 3'd7) trial_run_q <= 1'b0;
            end
            error_valid_q <= diff_valid_q;
            if (diff_valid_q) begin
                gain_error_q <= gain_diff_q[27] ? 27'(-gain_diff_q) : gain_diff_q[26:0];
                error_icp_q  <= diff_icp_q;
            end
            if (error_valid_q) begin
                if (error_icp_q == '0 || gain_error_q < best_gain_q) begin
                    best_gain_q <= gain_error_q;
                    best_icp_q  <= error_icp_q;
                end
                if (error_icp_q == 3'd7) gain_done_q <= 1'b1;
            end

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

                    // Serial jobs after the band search, each once its operand is known
                    if (!serial_busy) begin
                        serial_sum_q <= '0;
                        unique case (job_next_q)
                            JobTarget: if (step_q >= 4'd3) begin
                                serial_operand_q <= 27'(ratio_q[24:12]);
                                serial_factor_q  <= 16'(GainFactor);
                                job_q            <= JobTarget;
                                job_next_q       <= JobRangeLo;
                            end
                            JobRangeLo: if (step_q >= 4'd4) begin
                                serial_operand_q <= 27'({count_lo_q, 1'b1});
                                serial_factor_q  <= 16'(nint);
                                job_q            <= JobRangeLo;
                                job_next_q       <= JobWindowLo;
                            end
                            JobWindowLo: begin
                                serial_operand_q <= 27'(range_lo_q);
                                serial_factor_q  <= 16'(256 + DriftMargin);
                                job_q            <= JobWindowLo;
                                job_next_q       <= JobRangeHi;
                            end
                            JobRangeHi: if (step_q >= 4'd5) begin
                                serial_operand_q <= 27'({count_hi_q, 1'b1});
                                serial_factor_q  <= 16'(nint);
                                job_q            <= JobRangeHi;
                                job_next_q       <= JobKvco;
                            end
                            JobKvco: begin
                                serial_operand_q <= 27'(kvco_diff_q[CountWidth-1:0]);
                                serial_factor_q  <= 16'(nint);
                                job_q            <= JobKvco;
                                job_next_q       <= JobTrial;
                            end
                            JobTrial: begin
                                serial_operand_q <= 27'(kvco_nint_q);
                                serial_factor_q  <= 16'(IcpOffset);
                                job_q            <= JobTrial;
                                job_next_q       <= JobWindowHi;
                            end
                            JobWindowHi: begin
                                serial_operand_q <= 27'(range_hi_q);
                                serial_factor_q  <= 16'(256 - DriftMargin);
                                job_q            <= JobWindowHi;
                                job_next_q       <= JobNone;
                            end
                            default: ;
                        endcase
                    end

                    unique case (step_q)
                        4'd0: begin
                            sel_q         <= SelMid;
                            job_q         <= JobNone;
                            job_next_q    <= JobTarget;
                            serial_factor_q <= '0;
                            div_job_q     <= DivNone;
                            div_steps_q   <= '0;
                            error_step_q  <= ErrorIdle;
                            trial_run_q   <= 1'b0;
                            diff_valid_q  <= 1'b0;
                            error_valid_q <= 1'b0;
                            gain_done_q   <= 1'b0;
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

                                // A band is fast from ceil(T / 64 Nint) counts on
                                div_job_q      <= DivFast;
                                div_rest_q     <= 24'(target_less_q) + 24'({nint, 6'd0});
                                div_shifted_q  <= {nint, 17'd0};
                                div_quotient_q <= '0;
                                div_steps_q    <= 4'd12;
                            end
                        end
                        4'd2: begin
                            if (meas_done) begin
                                band_measured_q  <= band_q;
                                band_index_q     <= index_q;
                                serial_operand_q <= 27'(meas_count);
                                serial_factor_q  <= 16'(nint);
                                serial_sum_q     <= '0;
                                job_q            <= JobBand;
                                error_step_q     <= ErrorProduct;

                                index_q <= index_q + 1'b1;
                                if (index_q < 3'd4) sar_q <= sar_next;
                                unique case (index_q)
                                    3'd0, 3'd1, 3'd2: band_q <= sar_next | (band_bit >> 1);
                                    3'd3:             band_q <= sar_next;
                                    3'd4:             band_q <= (sar_q == 4'd15) ? 4'd14 : sar_q + 1'b1;
                                    default: begin
                                        band_q <= band_better ? band_q : best_band_q;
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
                                count_hi_q <= meas_count;
                                sel_q      <= SelMid;
                                step_q     <= 4'd5;
                            end
                        end
                        4'd5: begin
                            if (gain_done_q && job_next_q == JobNone && !serial_busy) step_q <= 4'd6;
                        end
                        default: begin
                            icp_q   <= best_icp_q;
                            timer_q <= '0;
                            step_q  <= '0;
                            // Gain first: equal counts leave a range of one
                            // odd number of half counts, which holds no integer
                            // modulus, so the band test alone would hide them.
                            if (kvco_diff_q <= 0) begin
                                state_q <= StFailed;
                                fail_q  <= 1'b1;
                                cause_q <= CauseGain;
                            end else if (!target_in_band || !(near_in_band || far_in_band)) begin
                                state_q <= StFailed;
                                fail_q  <= 1'b1;
                                cause_q <= CauseBand;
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
                        if (retarget_inside_q) begin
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
