// ------------------------------------------------------------------------------
// pll_ctrl.sv: calibration and lock controller of the clock PLL
// ------------------------------------------------------------------------------

module pll_ctrl #(
  parameter int SETTLE_CYCLES = 1024,
  parameter int BAND_SETTLE   = 64,
  parameter int TAIL_SETTLE   = 64,
  parameter int M_BAND        = 256,
  parameter int M_TRIM        = 1024,
  parameter int K_TRIM        = 2046,
  parameter int WINDOW        = 64,
  parameter int LOCK_WINDOWS  = 4,
  parameter int LOSS_WINDOWS  = 2,
  parameter int LOCK_TIMEOUT  = 1000
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       phase_flag,
  input  logic       reg_write,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       en_bias,
  output logic       en_vco,
  output logic       en_pump,
  output logic       en_preset,
  output logic       sel_lo,
  output logic       sel_hi,
  output logic [4:0] dac_mag,
  output logic       dac_neg,
  output logic       hold,
  output logic       tail_bypass,
  output logic [3:0] band,
  output logic [4:0] trim,
  output logic [4:0] ndiv,
  output logic       lock,
  output logic       cal_done,
  output logic       cal_fail
);

  // ------------------------------------------------------------------------------
  // Constants
  // ------------------------------------------------------------------------------

  function automatic int larger(input int a, input int b);
    return (a > b) ? a : b;
  endfunction

  // The count width leaves room for FB at four times REF over the longest count.
  localparam int COUNT_WIDTH   = larger(12, $clog2(larger(larger(M_BAND, M_TRIM), WINDOW)) + 2);
  localparam int LONGEST       = larger(larger(larger(SETTLE_CYCLES, BAND_SETTLE), larger(M_BAND, M_TRIM)), LOCK_TIMEOUT);
  localparam int TIMER_WIDTH   = $clog2(LONGEST + 1);
  localparam int WINDOW_WIDTH  = $clog2(WINDOW + 1);
  localparam int GOOD_WIDTH    = $clog2(LOCK_WINDOWS + 1);
  localparam int BAD_WIDTH     = $clog2(LOSS_WINDOWS + 1);
  localparam int CODE_BITS     = 6;
  localparam int DIVIDER_WIDTH = larger($clog2(2 * K_TRIM + 1), COUNT_WIDTH) + CODE_BITS + 2;
  localparam int RELEASE_WIDTH = COUNT_WIDTH + CODE_BITS + 4;
  localparam int LEAD_CYCLES   = 3;

  // Span guard: a release code beyond ±24 (x outside -0.25 to 1.25) moves the band
  localparam int GUARD_CODE    = 24;

  // Release DAC limit, in steps of I_t·R_th/16 about V_mid. The trim step
  // I_t·R_th reaches up to 108 mV at 125 °C, and at VDD = 0.665 V the control
  // window leaves 132 mV either side of V_mid, so 19 steps (128 mV) is the most
  // that stays inside it. A smaller trim step allows up to the DAC's own 31.
  localparam int DAC_LIMIT     = 19;

  localparam logic [3:0] ADDR_CTRL     = 4'h0;
  localparam logic [3:0] ADDR_NDIV     = 4'h1;
  localparam logic [3:0] ADDR_BAND_OVR = 4'h2;
  localparam logic [3:0] ADDR_TRIM_OVR = 4'h3;
  localparam logic [3:0] ADDR_STATUS   = 4'h4;
  localparam logic [3:0] ADDR_BAND     = 4'h5;
  localparam logic [3:0] ADDR_TRIM     = 4'h6;
  localparam logic [3:0] ADDR_DELTA    = 4'h7;
  localparam logic [3:0] ADDR_DELTA_HI = 4'h8;

  localparam logic [3:0] BAND_RESET = 4'd8;
  localparam logic [4:0] TRIM_RESET = 5'd9;
  localparam logic [4:0] NDIV_RESET = 5'd16;

  localparam logic [2:0] CAUSE_NONE        = 3'd0;
  localparam logic [2:0] CAUSE_ABOVE_RANGE = 3'd1;
  localparam logic [2:0] CAUSE_BELOW_RANGE = 3'd2;
  localparam logic [2:0] CAUSE_NO_LOCK     = 3'd3;
  localparam logic [2:0] CAUSE_NO_TUNING   = 3'd4;
  localparam logic [2:0] CAUSE_TRIM_RANGE  = 3'd5;

  localparam logic [COUNT_WIDTH-1:0]   BAND_TARGET    = COUNT_WIDTH'(M_BAND);
  localparam logic [COUNT_WIDTH-1:0]   WINDOW_TARGET  = COUNT_WIDTH'(WINDOW);
  localparam logic [DIVIDER_WIDTH-1:0] TRIM_NUMERATOR = DIVIDER_WIDTH'(2 * K_TRIM);

  localparam logic [TIMER_WIDTH-1:0]  SETTLE_LOAD      = TIMER_WIDTH'(SETTLE_CYCLES - 1);
  localparam logic [TIMER_WIDTH-1:0]  BAND_SETTLE_LOAD = TIMER_WIDTH'(BAND_SETTLE - 1);
  localparam logic [TIMER_WIDTH-1:0]  BYPASS_END_TIMER = TIMER_WIDTH'(TAIL_SETTLE);
  localparam logic [TIMER_WIDTH-1:0]  BAND_COUNT_LOAD  = TIMER_WIDTH'(M_BAND - 1);
  localparam logic [TIMER_WIDTH-1:0]  TRIM_COUNT_LOAD  = TIMER_WIDTH'(M_TRIM - 1);
  localparam logic [TIMER_WIDTH-1:0]  TIMEOUT_LOAD     = TIMER_WIDTH'(LOCK_TIMEOUT - 1);
  localparam logic [WINDOW_WIDTH-1:0] WINDOW_LOAD      = WINDOW_WIDTH'(WINDOW - 1);
  localparam logic [WINDOW_WIDTH-1:0] LEAD_LOAD        = WINDOW_WIDTH'(LEAD_CYCLES - 1);
  localparam logic [CODE_BITS-1:0]    DAC_CLAMP        = CODE_BITS'(DAC_LIMIT);
  localparam logic [GOOD_WIDTH-1:0]   GOOD_NEEDED      = GOOD_WIDTH'(LOCK_WINDOWS);
  localparam logic [BAD_WIDTH-1:0]    BAD_NEEDED       = BAD_WIDTH'(LOSS_WINDOWS);

  typedef enum logic [3:0] {
    IDLE,
    START,
    BAND_SETTLE_WAIT,
    BAND_COUNT,
    LOW_SETTLE,
    LOW_COUNT,
    HIGH_SETTLE,
    HIGH_COUNT,
    RELEASE,
    TRACK,
    HALT
  } state_t;

  typedef enum logic [1:0] {
    SEARCH_BITS,
    SEARCH_BASE,
    SEARCH_NEIGHBOUR
  } search_t;

  // ------------------------------------------------------------------------------
  // Reset synchronisers
  // ------------------------------------------------------------------------------

  logic [1:0] ref_reset_pipe;
  logic [1:0] fb_reset_pipe;
  logic       ref_reset_n;
  logic       fb_reset_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ref_reset_pipe <= 2'b00;
    else        ref_reset_pipe <= {ref_reset_pipe[0], 1'b1};

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) fb_reset_pipe <= 2'b00;
    else        fb_reset_pipe <= {fb_reset_pipe[0], 1'b1};

  assign ref_reset_n = ref_reset_pipe[1];
  assign fb_reset_n  = fb_reset_pipe[1];

  // ------------------------------------------------------------------------------
  // FB counter and crossing
  // ------------------------------------------------------------------------------

  logic [COUNT_WIDTH-1:0] fb_binary;
  logic [COUNT_WIDTH-1:0] fb_binary_next;
  logic [COUNT_WIDTH-1:0] fb_gray;
  logic [COUNT_WIDTH-1:0] gray_stage1;
  logic [COUNT_WIDTH-1:0] gray_stage2;
  logic [1:0]             flag_stage;
  logic [COUNT_WIDTH-1:0] fb_count;
  logic                   pfd_flag;

  function automatic logic [COUNT_WIDTH-1:0] gray_to_binary(input logic [COUNT_WIDTH-1:0] gray);
    logic [COUNT_WIDTH-1:0] binary;
    binary[COUNT_WIDTH-1] = gray[COUNT_WIDTH-1];
    for (int i = COUNT_WIDTH - 2; i >= 0; i--)
      binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  // FB domain
  assign fb_binary_next = fb_binary + 1'b1;

  always_ff @(posedge fb or negedge fb_reset_n)
    if (!fb_reset_n) begin
      fb_binary <= '0;
      fb_gray   <= '0;
    end else begin
      fb_binary <= fb_binary_next;
      fb_gray   <= fb_binary_next ^ (fb_binary_next >> 1);
    end

  // Falling-edge samples. In lock the FB edges sit near the rising REF edge, so
  // sampling on the falling edge keeps the first stage half a period away from
  // any change of the Gray count. The phase flag changes about 300 ps after the
  // REF or FB edge and holds until the next one, so it is also quiet there.
  always_ff @(negedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      gray_stage1 <= '0;
      gray_stage2 <= '0;
      flag_stage  <= 2'b00;
    end else begin
      gray_stage1 <= fb_gray;
      gray_stage2 <= gray_stage1;
      flag_stage  <= {flag_stage[0], phase_flag};
    end

  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      fb_count <= '0;
      pfd_flag <= 1'b0;
    end else begin
      fb_count <= gray_to_binary(gray_stage2);
      pfd_flag <= flag_stage[1];
    end

  // ------------------------------------------------------------------------------
  // Register bus
  // ------------------------------------------------------------------------------

  logic        enable;
  logic        auto_recal;
  logic        override;
  logic [3:0]  band_override;
  logic [4:0]  trim_override;
  logic        loss_sticky;
  logic        bad_write;
  logic [2:0]  fail_cause;
  logic [3:0]  band_result;
  logic        retrimmed;
  logic [4:0]  trim_result;
  logic [11:0] delta_result;
  logic [7:0]  delta_low;
  logic [3:0]  delta_high;

  logic ctrl_write;
  logic ndiv_write;
  logic ndiv_valid;
  logic status_write;
  logic write_rejected;
  logic enable_next;
  logic loss_event;
  logic restart_write;

  assign ctrl_write   = reg_write && (reg_addr == ADDR_CTRL);
  assign ndiv_write   = reg_write && (reg_addr == ADDR_NDIV);
  assign status_write = reg_write && (reg_addr == ADDR_STATUS);
  assign ndiv_valid   = (reg_wdata >= 8'd8) && (reg_wdata <= 8'd16);

  always_comb
    case (reg_addr)
      ADDR_CTRL, ADDR_BAND_OVR, ADDR_TRIM_OVR, ADDR_STATUS: write_rejected = 1'b0;
      ADDR_NDIV:                                            write_rejected = !ndiv_valid;
      default:                                              write_rejected = 1'b1;
    endcase

  assign enable_next   = ctrl_write ? reg_wdata[0] : enable;
  assign restart_write = (ctrl_write && reg_wdata[1]) || (ndiv_write && ndiv_valid);

  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      enable        <= 1'b1;
      auto_recal    <= 1'b0;
      override      <= 1'b0;
      ndiv          <= NDIV_RESET;
      band_override <= BAND_RESET;
      trim_override <= TRIM_RESET;
      loss_sticky   <= 1'b0;
      bad_write     <= 1'b0;
    end else begin
      if (ctrl_write) begin
        enable     <= reg_wdata[0];
        auto_recal <= reg_wdata[2];
        override   <= reg_wdata[3];
      end
      if (ndiv_write && ndiv_valid)
        ndiv <= reg_wdata[4:0];
      if (reg_write && (reg_addr == ADDR_BAND_OVR))
        band_override <= reg_wdata[3:0];
      if (reg_write && (reg_addr == ADDR_TRIM_OVR))
        trim_override <= reg_wdata[4:0];

      // A new event wins over a clear in the same cycle
      if (loss_event)
        loss_sticky <= 1'b1;
      else if (status_write && reg_wdata[6])
        loss_sticky <= 1'b0;
      if (reg_write && write_rejected)
        bad_write <= 1'b1;
      else if (status_write && reg_wdata[7])
        bad_write <= 1'b0;
    end

  assign delta_low  = delta_result[7:0];
  assign delta_high = delta_result[11:8];

  always_comb
    case (reg_addr)
      ADDR_CTRL:     reg_rdata = {4'b0, override, auto_recal, 1'b0, enable};
      ADDR_NDIV:     reg_rdata = {3'b0, ndiv};
      ADDR_BAND_OVR: reg_rdata = {4'b0, band_override};
      ADDR_TRIM_OVR: reg_rdata = {3'b0, trim_override};
      ADDR_STATUS:   reg_rdata = {bad_write, loss_sticky, fail_cause, cal_fail, cal_done, lock};
      ADDR_BAND:     reg_rdata = {3'b0, retrimmed, band_result};
      ADDR_TRIM:     reg_rdata = {3'b0, trim_result};
      ADDR_DELTA:    reg_rdata = delta_low;
      ADDR_DELTA_HI: reg_rdata = {4'b0, delta_high};
      default:       reg_rdata = 8'h00;
    endcase

  // ------------------------------------------------------------------------------
  // Sequencer state
  // ------------------------------------------------------------------------------

  state_t                   state,          state_next;
  logic [TIMER_WIDTH-1:0]   timer,          timer_next;
  logic [COUNT_WIDTH-1:0]   count_start,    count_start_next;
  logic [COUNT_WIDTH-1:0]   count_value;

  search_t                  search_phase,   search_phase_next;
  logic [1:0]               search_bit,     search_bit_next;
  logic [3:0]               search_band,    search_band_next;
  logic [COUNT_WIDTH-1:0]   search_count,   search_count_next;
  logic [COUNT_WIDTH-1:0]   low_count,      low_count_next;
  logic [COUNT_WIDTH-1:0]   inner_count,    inner_count_next;

  logic                     divider_busy,   divider_busy_next;
  logic [2:0]               divider_bit,    divider_bit_next;
  logic [CODE_BITS-1:0]     divider_code,   divider_code_next;
  logic [DIVIDER_WIDTH-1:0] divider_sum,    divider_sum_next;
  logic [DIVIDER_WIDTH-1:0] divider_step,   divider_step_next;
  logic [DIVIDER_WIDTH-1:0] divider_target, divider_target_next;
  logic [CODE_BITS-1:0]     release_code,   release_code_next;
  logic [RELEASE_WIDTH-1:0] release_sum,    release_sum_next;
  logic [RELEASE_WIDTH-1:0] release_step,   release_step_next;
  logic [RELEASE_WIDTH-1:0] release_target, release_target_next;
  logic                     release_below,  release_below_next;
  logic [4:0]               release_mag,    release_mag_next;
  logic                     release_neg,    release_neg_next;

  logic [WINDOW_WIDTH-1:0]  window_timer,   window_timer_next;
  logic                     window_open,    window_open_next;
  logic                     window_flagged, window_flagged_next;
  logic [GOOD_WIDTH-1:0]    good_windows,   good_windows_next;
  logic [BAD_WIDTH-1:0]     bad_windows,    bad_windows_next;
  logic [COUNT_WIDTH-1:0]   last_window,    last_window_next;
  logic                     locked_once,    locked_once_next;

  logic [3:0]               band_next;
  logic [4:0]               trim_next;
  logic                     lock_next;
  logic                     cal_done_next;
  logic                     cal_fail_next;
  logic [2:0]               fail_cause_next;
  logic [3:0]               band_result_next;
  logic                     retrimmed_next;
  logic [4:0]               trim_result_next;
  logic [11:0]              delta_result_next;

  logic       en_bias_next;
  logic       en_vco_next;
  logic       pump_request, pump_request_next;
  logic       en_preset_next;
  logic       sel_lo_next;
  logic       sel_hi_next;
  logic [4:0] dac_mag_next;
  logic       dac_neg_next;
  logic       hold_next;
  logic       tail_bypass_next;

  logic signed [COUNT_WIDTH:0]     trim_delta;
  logic [COUNT_WIDTH-1:0]          trim_magnitude;
  logic signed [RELEASE_WIDTH-1:0] lock_offset;
  logic [RELEASE_WIDTH-1:0]        offset_magnitude;
  logic signed [RELEASE_WIDTH-1:0] guard_limit;
  logic                            beyond_high;
  logic                            beyond_low;

  assign count_value    = fb_count - count_start;
  assign trim_delta     = $signed({1'b0, count_value}) - $signed({1'b0, low_count});
  assign trim_magnitude = trim_delta[COUNT_WIDTH-1:0];

  // Lock estimate: the line through (V_lo, c_lo) and (V_hi, c_hi) reaches M_TRIM
  // at x = (M_TRIM - c_lo)/Δcount, and the DAC code is 16·(2x - 1), so the
  // offset 32·(M_TRIM - c_lo) - 16·Δcount is divided by Δcount.
  assign lock_offset      = (($signed(RELEASE_WIDTH'(M_TRIM)) - $signed(RELEASE_WIDTH'(low_count))) <<< 5)
                            - $signed(RELEASE_WIDTH'(trim_delta) <<< 4);
  assign offset_magnitude = (lock_offset < 0) ? RELEASE_WIDTH'(-lock_offset) : RELEASE_WIDTH'(lock_offset);

  assign guard_limit = $signed(RELEASE_WIDTH'(trim_magnitude) * RELEASE_WIDTH'(GUARD_CODE));
  assign beyond_high = lock_offset > guard_limit;
  assign beyond_low  = lock_offset < -guard_limit;

  function automatic logic [COUNT_WIDTH-1:0] band_error(input logic [COUNT_WIDTH-1:0] count);
    return (count >= BAND_TARGET) ? count - BAND_TARGET : BAND_TARGET - count;
  endfunction

  // ------------------------------------------------------------------------------
  // Sequencer
  // ------------------------------------------------------------------------------

  always_comb begin : sequencer
    logic                     timer_done;
    logic [3:0]               base_band;
    logic [COUNT_WIDTH-1:0]   base_count;
    logic                     choose_neighbour;
    logic                     search_finished;
    logic [3:0]               final_band;
    logic [DIVIDER_WIDTH-1:0] trial_sum;
    logic [RELEASE_WIDTH-1:0] release_trial;
    logic [CODE_BITS-1:0]     code;
    logic [CODE_BITS-1:0]     offset_code;
    logic                     window_good;
    logic                     guard_move;
    logic [3:0]               guard_band;

    state_next          = state;
    timer_next          = (timer != '0) ? timer - 1'b1 : timer;
    count_start_next    = count_start;
    search_phase_next   = search_phase;
    search_bit_next     = search_bit;
    search_band_next    = search_band;
    search_count_next   = search_count;
    low_count_next      = low_count;
    inner_count_next    = inner_count;
    divider_busy_next   = divider_busy;
    divider_bit_next    = divider_bit;
    divider_code_next   = divider_code;
    divider_sum_next    = divider_sum;
    divider_step_next   = divider_step;
    divider_target_next = divider_target;
    release_code_next   = release_code;
    release_sum_next    = release_sum;
    release_step_next   = release_step;
    release_target_next = release_target;
    release_below_next  = release_below;
    release_mag_next    = release_mag;
    release_neg_next    = release_neg;
    window_timer_next   = window_timer;
    window_open_next    = window_open;
    window_flagged_next = window_flagged;
    good_windows_next   = good_windows;
    bad_windows_next    = bad_windows;
    last_window_next    = last_window;
    locked_once_next    = locked_once;
    band_next           = band;
    trim_next           = trim;
    lock_next           = lock;
    cal_done_next       = cal_done;
    cal_fail_next       = cal_fail;
    fail_cause_next     = fail_cause;
    band_result_next    = band_result;
    retrimmed_next      = retrimmed;
    trim_result_next    = trim_result;
    delta_result_next   = delta_result;
    loss_event          = 1'b0;

    timer_done       = (timer == '0);
    base_band        = search_band;
    base_count       = search_count;
    choose_neighbour = 1'b0;
    search_finished  = 1'b0;
    final_band       = search_band;
    trial_sum        = divider_sum + divider_step;
    release_trial    = release_sum + release_step;
    code             = divider_code;
    offset_code      = release_code;
    window_good      = 1'b0;
    guard_move       = 1'b0;
    guard_band       = band;

    case (state)
      START:
        if (timer_done) begin
          release_mag_next = 5'd0;
          release_neg_next = 1'b0;
          retrimmed_next   = 1'b0;
          if (override) begin
            band_next         = band_override;
            trim_next         = (trim_override == 5'd0) ? 5'd1 : trim_override;
            band_result_next  = band_override;
            trim_result_next  = trim_next;
            delta_result_next = 12'd0;
            if (trim_override == 5'd0) begin
              cal_fail_next   = 1'b1;
              fail_cause_next = CAUSE_TRIM_RANGE;
            end
            state_next = RELEASE;
            timer_next = SETTLE_LOAD;
          end else begin
            search_phase_next = SEARCH_BITS;
            search_bit_next   = 2'd3;
            search_band_next  = 4'd0;
            band_next         = 4'b1000;
            state_next        = BAND_SETTLE_WAIT;
            timer_next        = BAND_SETTLE_LOAD;
          end
        end

      BAND_SETTLE_WAIT:
        if (timer_done) begin
          count_start_next = fb_count;
          state_next       = BAND_COUNT;
          timer_next       = BAND_COUNT_LOAD;
        end

      // Binary search, then the base band if no bit was kept, then one neighbour
      BAND_COUNT:
        if (timer_done) begin
          // Inner neighbours of the end bands, for the span guard
          if ((band == 4'd1) || (band == 4'd14))
            inner_count_next = count_value;

          case (search_phase)
            SEARCH_BITS: begin
              if (count_value <= BAND_TARGET) begin
                base_band  = band;
                base_count = count_value;
              end
              if (search_bit != 2'd0) begin
                search_bit_next = search_bit - 1'b1;
                band_next       = base_band | (4'b0001 << (search_bit - 1'b1));
              end else if (base_band == 4'd0) begin
                search_phase_next = SEARCH_BASE;
                band_next         = 4'd0;
              end else begin
                choose_neighbour = 1'b1;
              end
            end

            SEARCH_BASE: begin
              base_count       = count_value;
              choose_neighbour = 1'b1;
            end

            default: begin
              if (band_error(count_value) < band_error(search_count)) begin
                final_band = band;
                base_count = count_value;
              end
              search_finished = 1'b1;
            end
          endcase

          if (choose_neighbour) begin
            if ((base_count < BAND_TARGET) && (base_band != 4'd15)) begin
              search_phase_next = SEARCH_NEIGHBOUR;
              band_next         = base_band + 1'b1;
            end else if ((base_count >= BAND_TARGET) && (base_band != 4'd0)) begin
              search_phase_next = SEARCH_NEIGHBOUR;
              band_next         = base_band - 1'b1;
            end else begin
              final_band      = base_band;
              search_finished = 1'b1;
            end
          end

          search_band_next  = base_band;
          search_count_next = base_count;

          if (search_finished) begin
            band_next        = final_band;
            band_result_next = final_band;
            state_next       = LOW_SETTLE;
            timer_next       = SETTLE_LOAD;
          end else begin
            state_next = BAND_SETTLE_WAIT;
            timer_next = BAND_SETTLE_LOAD;
          end
        end

      // Gain trim
      LOW_SETTLE:
        if (timer_done) begin
          count_start_next = fb_count;
          state_next       = LOW_COUNT;
          timer_next       = TRIM_COUNT_LOAD;
        end

      LOW_COUNT:
        if (timer_done) begin
          low_count_next = count_value;
          state_next     = HIGH_SETTLE;
          timer_next     = SETTLE_LOAD;
        end

      HIGH_SETTLE:
        if (timer_done) begin
          count_start_next = fb_count;
          state_next       = HIGH_COUNT;
          timer_next       = TRIM_COUNT_LOAD;
        end

      // Both dividers run in the first cycles of the release step, which keeps
      // its length of SETTLE_CYCLES. The DAC stays at V_mid until its code is ready.
      HIGH_COUNT:
        if (timer_done) begin
          // Span guard. An end band moves inwards only if the search counted its
          // inner neighbour on the far side, as in a bank whose top two bands are
          // swapped.
          if (beyond_high) begin
            if (band != 4'd15) begin
              guard_move = 1'b1;
              guard_band = band + 1'b1;
            end else if (inner_count > search_count) begin
              guard_move = 1'b1;
              guard_band = 4'd14;
            end
          end else if (beyond_low) begin
            if (band != 4'd0) begin
              guard_move = 1'b1;
              guard_band = band - 1'b1;
            end else if (inner_count < search_count) begin
              guard_move = 1'b1;
              guard_band = 4'd1;
            end
          end

          if (trim_delta <= 0) begin
            delta_result_next = 12'd0;
            trim_result_next  = 5'd0;
            cal_fail_next     = 1'b1;
            fail_cause_next   = CAUSE_NO_TUNING;
            state_next        = HALT;
          end else if (guard_move && !retrimmed) begin
            band_next         = guard_band;
            band_result_next  = guard_band;
            retrimmed_next    = 1'b1;
            delta_result_next = 12'(trim_magnitude);
            state_next        = LOW_SETTLE;
            timer_next        = SETTLE_LOAD;
          end else begin
            delta_result_next   = 12'(trim_magnitude);
            divider_busy_next   = 1'b1;
            divider_bit_next    = 3'(CODE_BITS - 1);
            divider_code_next   = '0;
            divider_sum_next    = '0;
            divider_step_next   = DIVIDER_WIDTH'(trim_magnitude) << CODE_BITS;
            divider_target_next = TRIM_NUMERATOR + DIVIDER_WIDTH'(trim_magnitude);
            release_code_next   = '0;
            release_sum_next    = '0;
            release_step_next   = RELEASE_WIDTH'(trim_magnitude) << CODE_BITS;
            release_target_next = (offset_magnitude << 1) + RELEASE_WIDTH'(trim_magnitude);
            release_below_next  = (lock_offset < 0);
            release_mag_next    = 5'd0;
            release_neg_next    = 1'b0;
            state_next          = RELEASE;
            timer_next          = SETTLE_LOAD;
          end
        end

      // Preset, HOLD and the pump are released on this edge; the pump comes on at
      // the next falling edge, and the first window opens LEAD_CYCLES later.
      RELEASE:
        if (timer_done && !divider_busy) begin
          cal_done_next       = 1'b1;
          window_open_next    = 1'b0;
          window_timer_next   = LEAD_LOAD;
          window_flagged_next = 1'b0;
          good_windows_next   = '0;
          bad_windows_next    = '0;
          last_window_next    = WINDOW_TARGET;
          locked_once_next    = 1'b0;
          state_next          = TRACK;
          timer_next          = TIMEOUT_LOAD;
        end

      // Lock detection over windows, with the timeout until the first lock
      TRACK: begin
        window_flagged_next = window_flagged | pfd_flag;
        if ((window_timer == '0) && !window_open) begin
          window_open_next    = 1'b1;
          count_start_next    = fb_count;
          window_flagged_next = 1'b0;
          window_timer_next   = WINDOW_LOAD;
        end else if (window_timer == '0) begin
          window_good         = (count_value == WINDOW_TARGET) && !(window_flagged | pfd_flag);
          last_window_next    = count_value;
          count_start_next    = fb_count;
          window_flagged_next = 1'b0;
          window_timer_next   = WINDOW_LOAD;
          if (window_good) begin
            bad_windows_next = '0;
            if (good_windows != GOOD_NEEDED)
              good_windows_next = good_windows + 1'b1;
            if (!lock && (good_windows_next == GOOD_NEEDED)) begin
              lock_next        = 1'b1;
              locked_once_next = 1'b1;
            end
          end else begin
            good_windows_next = '0;
            if (bad_windows != BAD_NEEDED)
              bad_windows_next = bad_windows + 1'b1;
            if (lock && (bad_windows_next == BAD_NEEDED)) begin
              lock_next  = 1'b0;
              loss_event = 1'b1;
            end
          end
        end else begin
          window_timer_next = window_timer - 1'b1;
        end

        if (!locked_once_next && timer_done) begin
          cal_fail_next = 1'b1;
          if ((band == 4'd15) && (last_window_next < WINDOW_TARGET))
            fail_cause_next = CAUSE_ABOVE_RANGE;
          else if ((band == 4'd0) && (last_window_next > WINDOW_TARGET))
            fail_cause_next = CAUSE_BELOW_RANGE;
          else
            fail_cause_next = CAUSE_NO_LOCK;
          state_next = HALT;
        end
      end

      default: ;
    endcase

    // Dividers, one bit a cycle: code = floor((2 K + delta) / (2 delta)) and
    // DAC magnitude = floor((2 |offset| + delta) / (2 delta)), which saturates at 63
    if (divider_busy) begin
      if (trial_sum <= divider_target) begin
        divider_sum_next               = trial_sum;
        divider_code_next[divider_bit] = 1'b1;
      end
      if (release_trial <= release_target) begin
        release_sum_next               = release_trial;
        release_code_next[divider_bit] = 1'b1;
      end
      divider_step_next = divider_step >> 1;
      release_step_next = release_step >> 1;
      divider_bit_next  = divider_bit - 1'b1;
      if (divider_bit == 3'd0) begin
        divider_busy_next = 1'b0;
        offset_code       = release_code_next;
        release_mag_next  = (offset_code > DAC_CLAMP) ? 5'(DAC_CLAMP) : 5'(offset_code);
        release_neg_next  = release_below && (offset_code != '0);
        code              = divider_code_next;
        if (code > CODE_BITS'(31)) begin
          trim_next       = 5'd31;
          cal_fail_next   = 1'b1;
          fail_cause_next = CAUSE_TRIM_RANGE;
        end else if (code == '0) begin
          trim_next       = 5'd1;
          cal_fail_next   = 1'b1;
          fail_cause_next = CAUSE_TRIM_RANGE;
        end else begin
          trim_next = 5'(code);
        end
        trim_result_next = trim_next;
      end
    end

    // Enable, restart and loss with auto_recal override the steps above
    if (!enable_next) begin
      state_next        = IDLE;
      divider_busy_next = 1'b0;
      lock_next         = 1'b0;
      cal_done_next     = 1'b0;
      cal_fail_next     = 1'b0;
      fail_cause_next   = CAUSE_NONE;
    end else if (restart_write || (loss_event && auto_recal) || (state == IDLE)) begin
      state_next        = START;
      timer_next        = SETTLE_LOAD;
      divider_busy_next = 1'b0;
      lock_next         = 1'b0;
      cal_done_next     = 1'b0;
      cal_fail_next     = 1'b0;
      fail_cause_next   = CAUSE_NONE;
    end

    // Analog controls follow the next state, so that each is a plain register
    en_bias_next      = 1'b1;
    en_vco_next       = 1'b1;
    pump_request_next = 1'b0;
    en_preset_next    = 1'b1;
    sel_lo_next       = 1'b0;
    sel_hi_next       = 1'b0;
    dac_mag_next      = 5'd0;
    dac_neg_next      = 1'b0;
    hold_next         = 1'b0;
    tail_bypass_next  = 1'b0;
    case (state_next)
      IDLE: begin
        en_bias_next     = 1'b0;
        en_vco_next      = 1'b0;
        en_preset_next   = 1'b0;
        tail_bypass_next = 1'b1;
      end
      // Tail filter resistor back in for the last TAIL_SETTLE cycles of the start
      START:                   tail_bypass_next = (timer_next >= BYPASS_END_TIMER);
      LOW_SETTLE, LOW_COUNT:   sel_lo_next = 1'b1;
      HIGH_SETTLE, HIGH_COUNT: sel_hi_next = 1'b1;
      RELEASE: begin
        dac_mag_next = release_mag_next;
        dac_neg_next = release_neg_next;
        hold_next    = 1'b1;
      end
      TRACK: begin
        pump_request_next = 1'b1;
        en_preset_next    = 1'b0;
      end
      default: ;
    endcase
  end

  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      state          <= IDLE;
      timer          <= '0;
      count_start    <= '0;
      search_phase   <= SEARCH_BITS;
      search_bit     <= 2'd3;
      search_band    <= 4'd0;
      search_count   <= '0;
      low_count      <= '0;
      inner_count    <= '0;
      divider_busy   <= 1'b0;
      divider_bit    <= '0;
      divider_code   <= '0;
      divider_sum    <= '0;
      divider_step   <= '0;
      divider_target <= '0;
      release_code   <= '0;
      release_sum    <= '0;
      release_step   <= '0;
      release_target <= '0;
      release_below  <= 1'b0;
      release_mag    <= 5'd0;
      release_neg    <= 1'b0;
      window_timer   <= '0;
      window_open    <= 1'b0;
      window_flagged <= 1'b0;
      good_windows   <= '0;
      bad_windows    <= '0;
      last_window    <= '0;
      locked_once    <= 1'b0;
      band           <= BAND_RESET;
      trim           <= TRIM_RESET;
      lock           <= 1'b0;
      cal_done       <= 1'b0;
      cal_fail       <= 1'b0;
      fail_cause     <= CAUSE_NONE;
      band_result    <= 4'd0;
      retrimmed      <= 1'b0;
      trim_result    <= 5'd0;
      delta_result   <= 12'd0;
      en_bias        <= 1'b0;
      en_vco         <= 1'b0;
      pump_request   <= 1'b0;
      en_preset      <= 1'b0;
      sel_lo         <= 1'b0;
      sel_hi         <= 1'b0;
      dac_mag        <= 5'd0;
      dac_neg        <= 1'b0;
      hold           <= 1'b0;
      tail_bypass    <= 1'b1;
    end else begin
      state          <= state_next;
      timer          <= timer_next;
      count_start    <= count_start_next;
      search_phase   <= search_phase_next;
      search_bit     <= search_bit_next;
      search_band    <= search_band_next;
      search_count   <= search_count_next;
      low_count      <= low_count_next;
      inner_count    <= inner_count_next;
      divider_busy   <= divider_busy_next;
      divider_bit    <= divider_bit_next;
      divider_code   <= divider_code_next;
      divider_sum    <= divider_sum_next;
      divider_step   <= divider_step_next;
      divider_target <= divider_target_next;
      release_code   <= release_code_next;
      release_sum    <= release_sum_next;
      release_step   <= release_step_next;
      release_target <= release_target_next;
      release_below  <= release_below_next;
      release_mag    <= release_mag_next;
      release_neg    <= release_neg_next;
      window_timer   <= window_timer_next;
      window_open    <= window_open_next;
      window_flagged <= window_flagged_next;
      good_windows   <= good_windows_next;
      bad_windows    <= bad_windows_next;
      last_window    <= last_window_next;
      locked_once    <= locked_once_next;
      band           <= band_next;
      trim           <= trim_next;
      lock           <= lock_next;
      cal_done       <= cal_done_next;
      cal_fail       <= cal_fail_next;
      fail_cause     <= fail_cause_next;
      band_result    <= band_result_next;
      retrimmed      <= retrimmed_next;
      trim_result    <= trim_result_next;
      delta_result   <= delta_result_next;
      en_bias        <= en_bias_next;
      en_vco         <= en_vco_next;
      pump_request   <= pump_request_next;
      en_preset      <= en_preset_next;
      sel_lo         <= sel_lo_next;
      sel_hi         <= sel_hi_next;
      dac_mag        <= dac_mag_next;
      dac_neg        <= dac_neg_next;
      hold           <= hold_next;
      tail_bypass    <= tail_bypass_next;
    end

  // Pump enable on the falling edge. Enabled on the rising edge that releases
  // HOLD, the pump could reach the PFD before that REF edge passes the reference
  // buffer and hold UP for a whole period. pump_request to en_pump is a
  // half-cycle path.
  always_ff @(negedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) en_pump <= 1'b0;
    else              en_pump <= pump_request;

endmodule
