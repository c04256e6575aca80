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
  localparam int WAKE_CYCLES      = 4;
  localparam int SETTLE_CYCLES    = 6;
  localparam int INTEGRATE_CYCLES = 8;
  localparam int HOLD_CYCLES      = 2;

  typedef enum logic [2:0] {
    SLEEP,
    WAKE,
    SETTLE,
    INTEGRATE,
    HOLD
  } state_t;

  state_t     state, state_next;
  logic [2:0] count, count_next;
  logic       valid_q;

  // input synchronisers
  // req is asynchronous to clk. A low req clears the first stage at once, so
  // a low pulse of any width reaches the state machine as at least one low
  // cycle: the hold ends, and the next rising edge starts a new conversion.
  // Only the first stage is cleared, so the state machine never sees an
  // unclocked change. A req already high when rst_n is released starts a
  // conversion.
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

  // next state
  always_comb begin
    state_next = state;
    count_next = count + 3'd1;

    case (state)
      SLEEP: begin
        count_next = '0;
        if (req_rise) state_next = WAKE;
      end

      WAKE:
        if (count == 3'(WAKE_CYCLES - 1)) begin
          state_next = SETTLE;
          count_next = '0;
        end

      SETTLE:
        if (count == 3'(SETTLE_CYCLES - 1)) begin
          state_next = INTEGRATE;
          count_next = '0;
        end

      INTEGRATE:
        if (count == 3'(INTEGRATE_CYCLES - 1)) begin
          state_next = HOLD;
          count_next = '0;
        end

      HOLD:
        if (cont_sync && count >= 3'(HOLD_CYCLES - 1)) begin
          state_next = SETTLE;
          count_next = '0;
        end else if (count == 3'(HOLD_CYCLES - 1)) begin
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

  // state and registered outputs
  // The reset switch closes one cycle into HOLD, not at its start. Closing it
  // on the same edge that opens the sample switch would let the integrator
  // output move before Chold is isolated. Tint still runs from reset opening
  // to sample opening, exactly INTEGRATE_CYCLES.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= SLEEP;
      count    <= '0;
      en       <= 1'b0;
      reset    <= 1'b0;
      sample   <= 1'b0;
      sample_n <= 1'b1;
      valid_q  <= 1'b0;
    end else begin
      state    <= state_next;
      count    <= count_next;
      en       <= state_next != SLEEP;
      reset    <= state_next == WAKE || state_next == SETTLE ||
                  (state_next == HOLD && state == HOLD);
      sample   <= state_next == SETTLE || state_next == INTEGRATE;
      sample_n <= !(state_next == SETTLE || state_next == INTEGRATE);
      valid_q  <= state_next == HOLD;
    end
  end

  // A short low pulse on req may slip between synchroniser samples, so valid
  // is also gated by the raw req.
  assign valid = valid_q & req;

endmodule
