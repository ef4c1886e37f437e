module cal_search #(
    parameter int WARMUP    = 1,
    parameter int AZ_CYCLES = 20
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic [5:0] start_code,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       clamp,
    output logic       det_rst,
    output logic       det_int,
    output logic       det_sel,
    output logic       det_preset,
    output logic       det_az,
    output logic       strobe,
    output logic       done
);

  typedef enum logic [3:0] {
    IDLE,
    AUTOZERO,
    PRESET,
    RANGE,
    APPLY,
    SETTLE,
    INTEGRATE,
    COMPARE,
    FINISHED
  } state_t;

  localparam logic [5:0] CODE_MAX = 6'd63;
  localparam logic [3:0] WINDOW_MAX = 4'd8;

  // The search state is cleared without a clock while CAL_EN is low, because
  // the clock may stop when CAL_EN falls and start again only after it rises.
  logic clear_n;
  assign clear_n = rst_n & cal_en;

  state_t     state, state_next;
  logic [1:0] arm;
  logic [4:0] warm;
  logic [4:0] az_count;
  logic       az_last;
  logic [3:0] count, count_next;
  logic [3:0] window, window_next;
  logic [5:0] trial, trial_next;
  logic [5:0] best, best_next;
  logic [5:0] code_q;
  logic       sel_next;
  logic       up, up_next;
  logic       first_eval, first_eval_next;
  logic       first_step, first_step_next;
  logic       take_best;
  logic       use_code_q;
  logic       have_best;
  logic       compare_early, compare_late, range_toggle, range_copy;
  logic       rst_whole, rst_settle, rst_late;
  logic       load_code, load_q, clamp_q, settle_q, settle_late;

  logic armed;
  logic load_start;
  logic below;
  logic at_limit;
  logic spec_load;
  logic [5:0] spec_code;

  assign armed      = arm[1];
  assign load_start = (state == IDLE) && armed && warm == 5'(WARMUP - 1);
  assign at_limit   = up ? (trial == CODE_MAX) : (trial == 6'd0);

  // The code that the next trial takes if this one wins goes into the bank at the
  // start of the compare cycle, while V_A and V_B are frozen, so a step costs no
  // separate apply cycle. After the first evaluation it is START + 1 (START - 1 from 63).
  // At code 0 or 63 the same code is loaded again, so every compare cycle is clamped.
  assign spec_code = first_eval ? ((trial == CODE_MAX) ? trial - 6'd1 : trial + 6'd1)
                   : at_limit   ? trial
                                : (up ? trial + 6'd1 : trial - 6'd1);
  assign spec_load = state_next == COMPARE && state != COMPARE;

  // CMP is 1 when V_A < V_B, and the selected capacitor holds the reading
  // that is being made, so that reading is the lower one when cmp differs from det_sel
  assign below = cmp ^ det_sel;

  // next state and search registers
  always_comb begin
    state_next      = state;
    count_next      = count;
    window_next     = window;
    trial_next      = trial;
    best_next       = best;
    sel_next        = det_sel;
    up_next         = up;
    first_eval_next = first_eval;
    first_step_next = first_step;
    take_best       = 1'b0;

    case (state)
      IDLE: begin
        trial_next = start_code;
        if (load_start) begin
          state_next = AUTOZERO;
          best_next  = start_code;
          take_best  = 1'b1;
        end
      end

      AUTOZERO:
        if (az_count == 5'(AZ_CYCLES - 1)) state_next = PRESET;

      PRESET: begin
        state_next = RANGE;
        count_next = 4'd1;
      end

      // START integrates without a break, and the strobe at the start of cycle c + 1
      // tests count c
      RANGE: begin
        if (count == 4'd1 || (below && count <= WINDOW_MAX)) begin
          state_next = RANGE;
          count_next = count + 4'd1;
        end else begin
          // the window is the last count that stayed below VRNG, at least one
          state_next      = APPLY;
          window_next     = below ? count - 4'd1 : (count == 4'd2 ? 4'd1 : count - 4'd2);
          first_eval_next = 1'b1;
        end
      end

      APPLY: state_next = SETTLE;

      SETTLE: begin
        state_next = INTEGRATE;
        count_next = 4'd1;
      end

      INTEGRATE: begin
        if (count == window) state_next = COMPARE;
        else count_next = count + 4'd1;
      end

      COMPARE: begin
        if (first_eval) begin
          // START is held whatever the latch says
          state_next      = SETTLE;
          sel_next        = !det_sel;
          first_eval_next = 1'b0;
          first_step_next = 1'b1;
          up_next         = trial != CODE_MAX;
          trial_next      = spec_code;
        end else if (below) begin
          best_next       = trial;
          take_best       = 1'b1;
          sel_next        = !det_sel;
          first_step_next = 1'b0;
          if (at_limit) begin
            state_next = FINISHED;
          end else begin
            state_next = SETTLE;
            trial_next = spec_code;
          end
        end else if (first_step && up && best != 6'd0) begin
          state_next      = APPLY;
          first_step_next = 1'b0;
          up_next         = 1'b0;
          trial_next      = best - 6'd1;
        end else begin
          state_next = FINISHED;
        end
      end

      FINISHED: state_next = FINISHED;
      default:  state_next = IDLE;
    endcase
  end

  // enable synchroniser, cleared with the search
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) arm <= 2'b00;
    else          arm <= {arm[0], 1'b1};
  end

  // search sequencer
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      state      <= IDLE;
      warm       <= 5'd0;
      az_count   <= 5'd0;
      count      <= 4'd0;
      window     <= 4'd1;
      trial      <= 6'd0;
      det_sel    <= 1'b0;
      up         <= 1'b1;
      first_eval <= 1'b0;
      first_step <= 1'b0;
    end else begin
      state      <= state_next;
      count      <= count_next;
      window     <= window_next;
      trial      <= trial_next;
      det_sel    <= sel_next;
      up         <= up_next;
      first_eval <= first_eval_next;
      first_step <= first_step_next;
      if (state == IDLE && armed) warm <= warm + 5'd1;
      if (state == AUTOZERO) az_count <= az_count + 5'd1;
    end
  end

  // The squarer's gates are held at their bias while DET_PRESET and DET_AZ are both high, so the
  // preset drops one cycle before the auto-zero ends and the cell samples once with the gates free.
  assign az_last = state == AUTOZERO ? az_count == 5'(AZ_CYCLES - 2) : AZ_CYCLES == 1;

  // registered controls
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      det_az        <= 1'b0;
      det_preset    <= 1'b0;
      det_int       <= 1'b0;
      rst_whole     <= 1'b0;
      rst_settle    <= 1'b0;
      compare_early <= 1'b0;
      done          <= 1'b0;
      use_code_q    <= 1'b0;
    end else begin
      det_az        <= state_next == AUTOZERO;
      det_preset    <= (state_next == AUTOZERO && !az_last) || state_next == PRESET;
      det_int       <= state_next == RANGE || state_next == INTEGRATE;
      rst_whole     <= state_next == PRESET;
      rst_settle    <= state_next == SETTLE;
      compare_early <= state_next == COMPARE;
      done          <= state_next == FINISHED;
      if (load_start) use_code_q <= 1'b1;
    end
  end

  // In a compare cycle the latch fires half a cycle in, on voltages that have
  // been frozen since the integration stopped, and releases at the end of it.
  // While ranging it fires at the start of every cycle from the second, as the
  // count before ends, and releases half a cycle later. The trial's reset keeps
  // to the second half of the settle cycle, where the detector has always seen
  // it. Each gate combines flip-flops on opposite edges, so its output is clean.
  always_ff @(negedge clk or negedge clear_n) begin
    if (!clear_n) begin
      compare_late <= 1'b0;
      range_copy   <= 1'b0;
      rst_late     <= 1'b0;
      settle_late  <= 1'b0;
    end else begin
      compare_late <= compare_early;
      range_copy   <= range_toggle;
      rst_late     <= rst_settle;
      settle_late  <= settle_q;
    end
  end

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n)                                       range_toggle <= 1'b0;
    else if (state_next == RANGE && count_next != 4'd1) range_toggle <= !range_toggle;
  end

  assign strobe  = (compare_early & compare_late) | (range_toggle ^ range_copy);
  assign det_rst = rst_whole | (rst_settle & rst_late);

  // The finger gates take about 3.4 ns at slow to settle after a carry, and the
  // charge they inject lifts the midpoints for about 0.2 us unless it is drained.
  // The clamp is therefore held from the edge that loads a code to the middle of
  // the next cycle, and it opens half a cycle before DET_INT rises. A code loaded
  // in the cycle after another keeps the clamp closed for its own 7.5 ns.
  assign load_code = state_next == APPLY || spec_load || (state_next == FINISHED && state != FINISHED) || load_start;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      load_q   <= 1'b0;
      clamp_q  <= 1'b0;
      settle_q <= 1'b0;
    end else begin
      load_q   <= load_code;
      clamp_q  <= load_code | load_q;
      settle_q <= load_q & ~load_code;
    end
  end

  assign clamp = clamp_q & ~settle_late;

  // best code, kept through CAL_EN low
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      best      <= 6'd0;
      have_best <= 1'b0;
    end else if (take_best) begin
      best      <= best_next;
      have_best <= 1'b1;
    end
  end

  // Every bit of the applied code leaves one register on one edge, so the bank
  // never sees a mix of two codes while the search runs.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                      code_q <= 6'd0;
    else if (state_next == APPLY)    code_q <= trial_next;
    else if (spec_load)              code_q <= spec_code;
    else if (state_next == FINISHED) code_q <= best_next;
    else if (load_start)             code_q <= start_code;
  end

  assign code = use_code_q ? code_q : have_best ? best : start_code;

endmodule
