// ------------------------------------------------------------------
// vasgate_seq.sv  conversion sequencer of the read-out channel
// ------------------------------------------------------------------

module vasgate_seq (
  input  logic clk,
  input  logic rst_n,
  input  logic req,
  input  logic cont,
  output logic en,
  output logic reset,
  output logic sample,
  output logic sample_n,
  output logic valid
);

  timeunit 1ns;
  timeprecision 1ps;

  // cycle counts at 2 MHz
  localparam int WAKE_CYCLES        = 14;
  localparam int SETTLE_CYCLES      = 6;
  localparam int INTEGRATE_CYCLES   = 8;
  localparam int HOLD_CYCLES        = 2;
  localparam int SAMPLE_LEAD_CYCLES = 3;
  localparam int VALID_DELAY_CYCLES = 2;

  typedef enum logic [2:0] {
    SLEEP,
    WAKE,
    SETTLE,
    INTEGRATE,
    HOLD
  } state_t;

  typedef logic [3:0] count_t;

  state_t state, state_next;
  count_t count, count_next;
  logic   sample_q, sample_next;
  logic   valid_q, valid_next;
  logic   interrupted;
  logic   [VALID_DELAY_CYCLES-1:0] hold_age;

  // ------------------------------------------------------------------
  // Input synchronisers
  // ------------------------------------------------------------------

  // A low req clears the first stage at once, so a low pulse of any width
  // reaches the state machine as at least one low cycle and the machine
  // passes through SLEEP. Only the first stage is cleared, so the state
  // machine never sees an unclocked change. A req already high when rst_n
  // is released starts a conversion.
  logic req_meta, req_sync, req_last;
  logic cont_meta, cont_sync;
  logic req_clear_n;

  assign req_clear_n = rst_n & req;

  always_ff @(posedge clk or negedge req_clear_n) begin
    if (!req_clear_n) req_meta <= 1'b0;
    else              req_meta <= req;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      req_sync  <= 1'b0;
      req_last  <= 1'b0;
      cont_meta <= 1'b0;
      cont_sync <= 1'b0;
    end else begin
      req_sync  <= req_meta;
      req_last  <= req_sync;
      cont_meta <= cont;
      cont_sync <= cont_meta;
    end
  end

  wire req_rise = req_sync & ~req_last;

  // ------------------------------------------------------------------
  // State machine
  // ------------------------------------------------------------------

  always_comb begin
    state_next = state;
    count_next = count + count_t'(1);

    case (state)
      SLEEP: begin
        count_next = '0;
        if (req_rise) state_next = WAKE;
      end

      WAKE:
        if (count == count_t'(WAKE_CYCLES - 1)) begin
          state_next = SETTLE;
          count_next = '0;
        end

      SETTLE:
        if (count == count_t'(SETTLE_CYCLES - 1)) begin
          state_next = INTEGRATE;
          count_next = '0;
        end

      INTEGRATE:
        if (count == count_t'(INTEGRATE_CYCLES - 1)) begin
          state_next = HOLD;
          count_next = '0;
        end

      HOLD:
        if (cont_sync && count >= count_t'(HOLD_CYCLES - 1)) begin
          state_next = SETTLE;
          count_next = '0;
        end else if (count == count_t'(HOLD_CYCLES - 1)) begin
          count_next = count;
        end

      default: begin
        state_next = SLEEP;
        count_next = '0;
      end
    endcase

    if (!req_sync) begin
      state_next = SLEEP;
      count_next = '0;
    end
  end

  // sample switch
  always_comb begin
    sample_next = state_next == INTEGRATE ||
                  (state_next == SETTLE &&
                   count_next >= count_t'(SETTLE_CYCLES - SAMPLE_LEAD_CYCLES));
  end

  // The reset switch closes one cycle into HOLD, not at its start. Closing it
  // on the edge that opens the sample switch would let the integrator output
  // move before Chold is isolated.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= SLEEP;
      count    <= '0;
      en       <= 1'b0;
      reset    <= 1'b0;
      sample_q <= 1'b0;
      hold_age <= '0;
    end else begin
      state    <= state_next;
      count    <= count_next;
      en       <= state_next != SLEEP;
      reset    <= state_next == WAKE || state_next == SETTLE ||
                  (state_next == HOLD && state == HOLD);
      sample_q <= sample_next;
      hold_age <= (hold_age << 1) | (state_next == HOLD && state != HOLD);
    end
  end

  // SAMPLE_N is the inverse of the SAMPLE register, not a flop of its own,
  // so that it lags SAMPLE and the switch dummies cancel.
  assign sample   = sample_q;
  assign sample_n = ~sample_q;

  // ------------------------------------------------------------------
  // Valid
  // ------------------------------------------------------------------

  // Any low req sets this flag at once, and only SLEEP clears it. Every low
  // req sends the state machine through SLEEP, so a clear flag at the VALID
  // point shows that the conversion started after the last low req.
  always_ff @(posedge clk or negedge req_clear_n) begin
    if (!req_clear_n)        interrupted <= 1'b1;
    else if (state == SLEEP) interrupted <= 1'b0;
  end

  // set once, VALID_DELAY_CYCLES after HOLD is entered
  wire valid_point = hold_age[VALID_DELAY_CYCLES-1];

  always_comb begin
    valid_next = valid_q;
    if (valid_point && !interrupted)
      valid_next = 1'b1;
    if (sample_next || state_next == SLEEP || state_next == WAKE)
      valid_next = 1'b0;
  end

  // The registered valid is cleared by a low req as well as by rst_n, and is
  // never set again by the state alone. A short low pulse that the state
  // machine has not yet seen cannot bring back the old result.
  always_ff @(posedge clk or negedge req_clear_n) begin
    if (!req_clear_n) valid_q <= 1'b0;
    else              valid_q <= valid_next;
  end

  assign valid = valid_q & req;

endmodule
