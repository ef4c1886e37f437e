module cal_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic [5:0] start_code,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       det_rst,
    output logic       det_int,
    output logic       det_hold,
    output logic       det_preset,
    output logic       strobe,
    output logic       done
);

  typedef enum logic [3:0] {
    IDLE,
    PRESET,
    RANGE_INT,
    RANGE_STROBE,
    APPLY,
    INTEGRATE,
    COMPARE,
    HOLD,
    FINISHED
  } state_t;

  localparam logic [5:0] CODE_MAX = 6'd63;
  localparam logic [2:0] WINDOW_MAX = 3'd4;

  // The detector is powered by CAL_EN and needs about 50 ns before its first
  // reading is good, so the search waits 16 cycles (80 ns) after the enable.
  localparam logic [4:0] WARMUP = 5'd16;

  // The search state is cleared without a clock while CAL_EN is low, because
  // the clock may stop when CAL_EN falls and start again only after it rises.
  logic clear_n;
  assign clear_n = rst_n & cal_en;

  state_t     state, state_next;
  logic [1:0] arm;
  logic [2:0] count;
  logic [4:0] warm;
  logic [2:0] window;
  logic [5:0] trial;
  logic [5:0] best;
  logic       have_best;
  logic       up;
  logic       first_eval;
  logic       first_step;
  logic       better;
  logic       use_trial;
  logic       strobe_early;
  logic       strobe_late;

  logic       armed;
  logic       load_start;
  logic       take_trial;
  logic       at_limit;
  logic       flip;

  assign armed      = arm[1];
  assign load_start = (state == IDLE) && armed && warm == WARMUP - 5'd1;
  assign take_trial = (state == COMPARE) && !first_eval && cmp;
  assign at_limit   = up ? (trial == CODE_MAX) : (trial == 6'd0);
  assign flip       = first_step && up && (best != 6'd0);

  // next state
  always_comb begin
    state_next = state;
    case (state)
      IDLE:         if (load_start) state_next = PRESET;
      PRESET:       state_next = RANGE_INT;
      RANGE_INT:    state_next = RANGE_STROBE;
      RANGE_STROBE: if (cmp && count < WINDOW_MAX) state_next = RANGE_INT;
                    else state_next = APPLY;
      APPLY:        state_next = INTEGRATE;
      INTEGRATE:    if (count == window) state_next = COMPARE;
      COMPARE:      state_next = HOLD;
      HOLD: begin
        if (first_eval || (better && !at_limit) || (!better && flip))
          state_next = APPLY;
        else
          state_next = FINISHED;
      end
      FINISHED:     state_next = FINISHED;
      default:      state_next = IDLE;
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
      count      <= 3'd0;
      window     <= 3'd1;
      trial      <= 6'd0;
      up         <= 1'b1;
      first_eval <= 1'b0;
      first_step <= 1'b0;
      better     <= 1'b0;
    end else begin
      state <= state_next;

      case (state)
        IDLE: begin
          trial <= start_code;
          count <= 3'd0;
          if (armed) warm <= warm + 5'd1;
        end

        PRESET: count <= 3'd1;

        RANGE_STROBE: begin
          if (state_next == RANGE_INT) begin
            count <= count + 3'd1;
          end else begin
            // the window is the last count that stayed below VRNG, at least one
            window     <= (cmp || count == 3'd1) ? count : count - 3'd1;
            first_eval <= 1'b1;
          end
        end

        APPLY: count <= 3'd1;

        INTEGRATE: count <= count + 3'd1;

        COMPARE: better <= cmp;

        HOLD: begin
          if (first_eval) begin
            first_eval <= 1'b0;
            first_step <= 1'b1;
            if (trial == CODE_MAX) begin
              up    <= 1'b0;
              trial <= trial - 6'd1;
            end else begin
              up    <= 1'b1;
              trial <= trial + 6'd1;
            end
          end else if (better) begin
            first_step <= 1'b0;
            if (!at_limit) trial <= up ? trial + 6'd1 : trial - 6'd1;
          end else if (flip) begin
            first_step <= 1'b0;
            up         <= 1'b0;
            trial      <= best - 6'd1;
          end
        end

        default: ;
      endcase
    end
  end

  // registered controls
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      det_preset <= 1'b0;
      det_rst    <= 1'b0;
      det_int    <= 1'b0;
      strobe_early <= 1'b0;
      det_hold   <= 1'b0;
      done       <= 1'b0;
      use_trial  <= 1'b0;
    end else begin
      det_preset <= state_next == PRESET;
      det_rst    <= state_next == PRESET || state_next == APPLY;
      det_int    <= state_next == RANGE_INT || state_next == INTEGRATE;
      strobe_early <= state_next == RANGE_STROBE || state_next == COMPARE;
      det_hold   <= state_next == HOLD && (first_eval || cmp);
      done       <= state_next == FINISHED;
      use_trial  <= state_next == APPLY || state_next == INTEGRATE ||
                    state_next == COMPARE || state_next == HOLD;
    end
  end

  // The latch fires half a cycle into the strobe cycle, so that the buffered
  // V_INT has settled after the integration stopped at the clock edge, and it
  // is released at the end of that cycle, so that its kickback is over before
  // the copy. Both flip-flops change on different edges, so the gate is clean.
  always_ff @(negedge clk or negedge clear_n) begin
    if (!clear_n) strobe_late <= 1'b0;
    else          strobe_late <= strobe_early;
  end

  assign strobe = strobe_early & strobe_late;

  // best code, kept through CAL_EN low
  // A winning trial becomes the best code as soon as the latch has decided, so
  // CAL_EN falling during the copy cycle still leaves the better code applied.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      best      <= 6'd0;
      have_best <= 1'b0;
    end else if (load_start) begin
      best      <= start_code;
      have_best <= 1'b1;
    end else if (take_trial) begin
      best      <= trial;
    end
  end

  // a trial code reaches the bank only while an evaluation runs
  assign code = !have_best ? start_code : use_trial ? trial : best;

endmodule
