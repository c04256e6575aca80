// ------------------------------------------------------------------
// req_pulse_tb.sv  REQ low pulses and resets against the sequencer
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module req_pulse_tb #(
  parameter int WAKE_CYCLES        = 8,
  parameter int SETTLE_CYCLES      = 6,
  parameter int INTEGRATE_CYCLES   = 8,
  parameter int HOLD_CYCLES        = 2,
  parameter int SAMPLE_LEAD_CYCLES = 3,
  parameter int VALID_DELAY_CYCLES = 2
);

  localparam real PERIOD = 500.0;

  // Outputs are judged 5 ns after their cause. That covers the cell delays
  // of a gate-level run and is shorter than the gap to any clock edge.
  localparam real RESPONSE = 5.0;

  // states as the bench numbers them
  localparam int SLEEP     = 0;
  localparam int WAKE      = 1;
  localparam int SETTLE    = 2;
  localparam int INTEGRATE = 3;
  localparam int HOLD      = 4;

  // failure kinds
  localparam int UNKNOWN       = 0;
  localparam int VALID_REQ_LOW = 1;
  localparam int STALE_VALID   = 2;
  localparam int VALID_TIMING  = 3;
  localparam int NO_VALID      = 4;
  localparam int MODEL         = 5;
  localparam int RESET_OUTPUTS = 6;
  localparam int KINDS         = 7;

  logic clk = 1'b0;
  logic rst_n;
  logic req;
  logic cont;
  logic en, reset, sample, sample_n, valid;

  vasgate_seq dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .req      (req),
    .cont     (cont),
    .en       (en),
    .reset    (reset),
    .sample   (sample),
    .sample_n (sample_n),
    .valid    (valid)
  );

  always #(PERIOD / 2) clk = ~clk;

  function automatic string state_name(input int state);
    case (state)
      SLEEP:     return "SLEEP";
      WAKE:      return "WAKE";
      SETTLE:    return "SETTLE";
      INTEGRATE: return "INTEGRATE";
      HOLD:      return "HOLD";
      default:   return "NONE";
    endcase
  endfunction

  function automatic string mode_name(input bit continuous);
    if (continuous) return "continuous";
    return "single";
  endfunction

  function automatic string kind_name(input int kind);
    case (kind)
      UNKNOWN:       return "unknown";
      VALID_REQ_LOW: return "valid_req_low";
      STALE_VALID:   return "stale_valid";
      VALID_TIMING:  return "valid_timing";
      NO_VALID:      return "no_valid";
      MODEL:         return "model";
      RESET_OUTPUTS: return "reset_outputs";
      default:       return "other";
    endcase
  endfunction

  // ------------------------------------------------------------------
  // Failure record of the running case
  // ------------------------------------------------------------------

  bit    failed_kinds [0:KINDS-1];
  int    kind_totals  [0:KINDS-1];
  string first_failure;
  bit    in_case = 1'b0;

  task automatic flag(input int kind, input string message);
    if (!in_case) return;
    if (first_failure == "")
      first_failure = $sformatf("%0.3f us %s", $realtime / 1000.0, message);
    failed_kinds[kind] = 1'b1;
  endtask

  // ------------------------------------------------------------------
  // Reference model
  // ------------------------------------------------------------------

  // The model sees req through the synchroniser as the design describes it:
  // a cycle counts as high only if req was high from the edge that opened
  // it to the edge that closes it.
  event    stepped;
  int      edge_index;
  bit      m_high, m_sync, m_last, m_cont_meta, m_cont_sync;
  int      m_state, m_age;
  bit      m_en, m_reset, m_sample, m_valid;
  int      m_entries [0:4];
  int      m_hold_edge;
  realtime m_conversion_start;
  realtime m_hold_start;
  realtime last_req_rise;
  int      model_rises;

  task automatic model_reset();
    m_high             = 1'b0;
    m_sync             = 1'b0;
    m_last             = 1'b0;
    m_cont_meta        = 1'b0;
    m_cont_sync        = 1'b0;
    m_state            = SLEEP;
    m_age              = 0;
    m_en               = 1'b0;
    m_reset            = 1'b0;
    m_sample           = 1'b0;
    m_valid            = 1'b0;
    m_hold_edge        = -1000;
    m_conversion_start = 0.0;
    m_hold_start       = 0.0;
    for (int state = 0; state <= HOLD; state++)
      m_entries[state] = 0;
  endtask

  task automatic model_step();
    int  next;
    bit  clean;

    next = m_state;
    case (m_state)
      SLEEP:     if (m_sync && !m_last)                                next = WAKE;
      WAKE:      if (m_age == WAKE_CYCLES - 1)                         next = SETTLE;
      SETTLE:    if (m_age == SETTLE_CYCLES - 1)                       next = INTEGRATE;
      INTEGRATE: if (m_age == INTEGRATE_CYCLES - 1)                    next = HOLD;
      HOLD:      if (m_cont_sync && m_age >= HOLD_CYCLES - 1)          next = SETTLE;
    endcase
    if (!m_sync) next = SLEEP;

    // synchroniser
    m_last      = m_sync;
    m_sync      = m_high;
    m_high      = req;
    m_cont_sync = m_cont_meta;
    m_cont_meta = cont;

    // conversions start at WAKE, or at SETTLE after HOLD
    if (next != m_state) begin
      m_entries[next]++;
      if (next == WAKE || (next == SETTLE && m_state == HOLD))
        m_conversion_start = $realtime;
      if (next == HOLD) begin
        m_hold_edge  = edge_index;
        m_hold_start = m_conversion_start;
      end
      m_age = 0;
    end else begin
      m_age++;
    end
    m_state = next;

    m_en     = m_state != SLEEP;
    m_reset  = m_state == WAKE || m_state == SETTLE || (m_state == HOLD && m_age >= 1);
    m_sample = m_state == INTEGRATE ||
               (m_state == SETTLE && m_age >= SETTLE_CYCLES - SAMPLE_LEAD_CYCLES);

    // valid only for a conversion that began after req last rose
    clean = req === 1'b1 && last_req_rise < m_hold_start;
    if (edge_index == m_hold_edge + VALID_DELAY_CYCLES && clean && !m_valid) begin
      m_valid = 1'b1;
      if (m_sample || m_state == SLEEP || m_state == WAKE)
        m_valid = 1'b0;
      else
        model_rises++;
    end else if (m_sample || m_state == SLEEP || m_state == WAKE) begin
      m_valid = 1'b0;
    end
  endtask

  always @(negedge rst_n) model_reset();

  always @(posedge clk) begin
    edge_index++;
    if (rst_n !== 1'b1) model_reset();
    else                model_step();
    -> stepped;
  end

  always @(negedge req) begin
    m_high  = 1'b0;
    m_valid = 1'b0;
  end

  always @(posedge req) last_req_rise = $realtime;

  // ------------------------------------------------------------------
  // Pin tracker and comparison
  // ------------------------------------------------------------------

  // Conversions are followed from the switch pins a quarter cycle after
  // each edge: the closed reset stretch, the integration run and the HOLD
  // entry that ends it.
  realtime edge_time;
  realtime closed_start;
  realtime run_start;
  realtime hold_time;
  realtime hold_start;
  bit      hold_good;
  bit      last_en, last_reset;
  int      integrate_run;
  int      valid_rises;

  task automatic tracker_reset();
    closed_start  = -1.0;
    run_start     = -1.0;
    hold_time     = -1.0e9;
    hold_start    = -1.0;
    hold_good     = 1'b0;
    last_en       = 1'b0;
    last_reset    = 1'b0;
    integrate_run = 0;
  endtask

  task automatic tracker_step();
    if (en && reset && !(last_en && last_reset))
      closed_start = edge_time;

    if (en && !reset && sample) begin
      if (integrate_run == 0)
        run_start = (last_en && last_reset) ? closed_start : -1.0;
      integrate_run++;
    end else begin
      if (integrate_run > 0) begin
        hold_good  = en && !reset && !sample && integrate_run == INTEGRATE_CYCLES;
        hold_time  = edge_time;
        hold_start = run_start;
      end
      integrate_run = 0;
    end

    last_en    = en;
    last_reset = reset;
  endtask

  task automatic compare();
    bit expected_valid;

    expected_valid = m_valid && req === 1'b1;
    if (en !== m_en || reset !== m_reset || sample !== m_sample ||
        sample_n !== !m_sample || valid !== expected_valid)
      flag(MODEL, $sformatf("model %s age %0d expects en reset sample sample_n valid %b%b%b%b%b, design gives %b%b%b%b%b",
                            state_name(m_state), m_age, m_en, m_reset, m_sample,
                            !m_sample, expected_valid, en, reset, sample, sample_n, valid));
  endtask

  always @(negedge rst_n) tracker_reset();

  always @(posedge clk) begin
    edge_time = $realtime;
    #(PERIOD / 4);
    if (rst_n === 1'b1) begin
      if (outputs_unknown())
        flag(UNKNOWN, $sformatf("outputs %b%b%b%b%b", en, reset, sample, sample_n, valid));
      tracker_step();
    end else begin
      tracker_reset();
    end
    compare();
  end

  // ------------------------------------------------------------------
  // Valid monitors
  // ------------------------------------------------------------------

  // Icarus gives a wrong $isunknown on a concatenation, so the reduction
  // is used instead.
  function automatic bit outputs_unknown();
    return (^{en, reset, sample, sample_n, valid}) === 1'bx;
  endfunction

  always @(en, reset, sample, sample_n, valid)
    if (rst_n === 1'b1 && outputs_unknown())
      flag(UNKNOWN, $sformatf("outputs %b%b%b%b%b", en, reset, sample, sample_n, valid));

  always @(negedge req) begin
    #(RESPONSE);
    if (rst_n === 1'b1 && valid !== 1'b0)
      flag(VALID_REQ_LOW, "VALID still high after req fell");
  end

  // The rise is judged once the tracker has seen the cycle it opens, in a
  // process of its own so that a second rise within that time is judged too.
  // req is taken 1 ps after the rise, when a req edge of the same instant has
  // been recorded and before any bench pulse.
  task automatic judge_rise(input realtime rise);
    realtime req_rise;
    logic    req_level;

    #0.001;
    req_level = req;
    req_rise  = last_req_rise;
    #(PERIOD / 4);
    if (rst_n === 1'b1) begin
      if (req_level !== 1'b1)
        flag(VALID_REQ_LOW, "VALID rose with req low");
      if (!hold_good)
        flag(VALID_TIMING, $sformatf("VALID rose at %0.3f us after a HOLD entry at %0.3f us with no good integration",
                                     rise / 1000.0, hold_time / 1000.0));
      else if (rise - hold_time - VALID_DELAY_CYCLES * PERIOD > RESPONSE ||
               hold_time + VALID_DELAY_CYCLES * PERIOD - rise > RESPONSE)
        flag(VALID_TIMING, $sformatf("VALID rose at %0.3f us after a HOLD entry at %0.3f us",
                                     rise / 1000.0, hold_time / 1000.0));
      if (hold_start < 0.0 || hold_start <= req_rise)
        flag(STALE_VALID, $sformatf("VALID rose at %0.3f us for a conversion begun before req last rose at %0.3f us",
                                    rise / 1000.0, req_rise / 1000.0));
    end
  endtask

  always @(posedge valid) begin
    valid_rises++;
    fork
      judge_rise($realtime);
    join_none
  end

  // ------------------------------------------------------------------
  // Cases
  // ------------------------------------------------------------------

  // pulse slots: mode, state, entry of that state, cycle into it
  int  slot_mode       [$];
  int  slot_state      [$];
  int  slot_occurrence [$];
  int  slot_cycle      [$];
  real widths          [0:2];
  real phases          [0:4];
  real reset_phases    [0:1];

  int case_index   = 0;
  int cases_passed = 0;
  int cases_failed = 0;

  task automatic add_slot(input int mode, input int state, input int occurrence, input int cycle);
    slot_mode.push_back(mode);
    slot_state.push_back(state);
    slot_occurrence.push_back(occurrence);
    slot_cycle.push_back(cycle);
  endtask

  task automatic wait_slot(input int state, input int occurrence, input int cycle);
    if (state == SLEEP) begin
      @(stepped);
      return;
    end
    for (int step = 0; step < 200; step++) begin
      @(stepped);
      if (m_state == state && m_entries[state] == occurrence && m_age == cycle)
        return;
    end
    flag(MODEL, "the model never reached the slot");
  endtask

  task automatic start_case(input bit continuous);
    in_case       = 1'b0;
    rst_n         = 1'b0;
    req           = 1'b0;
    cont          = continuous;
    repeat (3) @(stepped);

    for (int kind = 0; kind < KINDS; kind++)
      failed_kinds[kind] = 1'b0;
    first_failure = "";
    in_case       = 1'b1;

    if (en !== 1'b0 || reset !== 1'b0 || sample !== 1'b0 || sample_n !== 1'b1 || valid !== 1'b0)
      flag(RESET_OUTPUTS, "outputs not at their reset levels");

    #(0.5 * PERIOD) rst_n = 1'b1;
    repeat (2) @(stepped);
    #(0.4 * PERIOD) req = 1'b1;
  endtask

  task automatic finish_case(input string name, input int model_before, input int design_before);
    string verdict;

    if (model_rises - model_before < 1)
      flag(NO_VALID, "the model raised no VALID after the event, so the case is too short");
    if (valid_rises - design_before < model_rises - model_before)
      flag(NO_VALID, $sformatf("VALID rose %0d times after the event, the model %0d",
                               valid_rises - design_before, model_rises - model_before));

    // req falls and the macro sleeps
    @(stepped);
    #(0.4 * PERIOD) req = 1'b0;
    repeat (4) @(stepped);
    #(PERIOD / 2);
    if (en !== 1'b0 || valid !== 1'b0)
      flag(MODEL, "macro not asleep after req fell");
    in_case = 1'b0;

    verdict = "";
    for (int kind = 0; kind < KINDS; kind++)
      if (failed_kinds[kind]) begin
        verdict = {verdict, " ", kind_name(kind)};
        kind_totals[kind]++;
      end
    case_index++;
    if (verdict == "") begin
      cases_passed++;
      $display("case %03d %s: pass", case_index, name);
    end else begin
      cases_failed++;
      $display("case %03d %s: FAIL%s (first: %s)", case_index, name, verdict, first_failure);
    end
  endtask

  function automatic int settle_cycles_after(input bit continuous);
    int cycles;

    cycles = 4 + WAKE_CYCLES + SETTLE_CYCLES + INTEGRATE_CYCLES + VALID_DELAY_CYCLES + 4;
    if (continuous)
      cycles += SETTLE_CYCLES + INTEGRATE_CYCLES + HOLD_CYCLES;
    return cycles;
  endfunction

  task automatic pulse_case(input int slot, input real width, input real phase);
    string name;
    bit    continuous;
    int    model_before, design_before;

    continuous = slot_mode[slot];
    name = $sformatf("%s pulse %s occurrence %0d cycle %0d width %0.1f phase %0.2f",
                     mode_name(continuous), state_name(slot_state[slot]),
                     slot_occurrence[slot], slot_cycle[slot], width, phase);
    start_case(continuous);

    wait_slot(slot_state[slot], slot_occurrence[slot], slot_cycle[slot]);
    if (m_state != slot_state[slot])
      flag(MODEL, "the model missed the slot");
    #(phase * PERIOD) req = 1'b0;
    #(width * PERIOD) req = 1'b1;
    model_before  = model_rises;
    design_before = valid_rises;

    repeat (settle_cycles_after(continuous)) @(stepped);
    finish_case(name, model_before, design_before);
  endtask

  task automatic reset_case(input int slot, input real phase);
    string name;
    bit    continuous;
    int    model_before, design_before;

    continuous = slot_mode[slot];
    name = $sformatf("%s reset %s occurrence %0d cycle %0d width 0.3 phase %0.2f",
                     mode_name(continuous), state_name(slot_state[slot]),
                     slot_occurrence[slot], slot_cycle[slot], phase);
    start_case(continuous);

    wait_slot(slot_state[slot], slot_occurrence[slot], slot_cycle[slot]);
    #(phase * PERIOD) rst_n = 1'b0;
    #(RESPONSE);
    if (en !== 1'b0 || reset !== 1'b0 || sample !== 1'b0 || sample_n !== 1'b1 || valid !== 1'b0)
      flag(RESET_OUTPUTS, $sformatf("outputs %b%b%b%b%b after rst_n fell",
                                    en, reset, sample, sample_n, valid));
    #(0.3 * PERIOD - RESPONSE) rst_n = 1'b1;
    model_before  = model_rises;
    design_before = valid_rises;

    // req is still high, so a new conversion starts
    repeat (settle_cycles_after(continuous)) @(stepped);
    finish_case(name, model_before, design_before);
  endtask

  initial begin
    int planned;

    widths[0] = 0.1;
    widths[1] = 0.3;
    widths[2] = 2.0;

    phases[0] = 0.05;
    phases[1] = 0.30;
    phases[2] = 0.55;
    phases[3] = 0.80;
    phases[4] = 0.97;

    reset_phases[0] = 0.30;
    reset_phases[1] = 0.97;

    // single mode
    add_slot(0, SLEEP,     1, 0);
    add_slot(0, WAKE,      1, 0);
    add_slot(0, WAKE,      1, WAKE_CYCLES - 1);
    add_slot(0, SETTLE,    1, 0);
    add_slot(0, SETTLE,    1, SETTLE_CYCLES - 1);
    add_slot(0, INTEGRATE, 1, 0);
    add_slot(0, INTEGRATE, 1, INTEGRATE_CYCLES - 1);
    add_slot(0, HOLD,      1, 0);
    add_slot(0, HOLD,      1, 1);
    add_slot(0, HOLD,      1, VALID_DELAY_CYCLES + 2);

    // continuous mode, mostly in the second conversion while VALID is high
    add_slot(1, SLEEP,     1, 0);
    add_slot(1, WAKE,      1, 0);
    add_slot(1, WAKE,      1, WAKE_CYCLES - 1);
    add_slot(1, SETTLE,    1, 0);
    add_slot(1, SETTLE,    2, 0);
    add_slot(1, SETTLE,    2, SETTLE_CYCLES - 1);
    add_slot(1, INTEGRATE, 2, 0);
    add_slot(1, INTEGRATE, 2, INTEGRATE_CYCLES - 1);
    add_slot(1, HOLD,      2, 0);
    add_slot(1, HOLD,      2, HOLD_CYCLES - 1);

    planned = slot_mode.size() * ($size(widths) * $size(phases) + $size(reset_phases));
    $display("parameters wake %0d settle %0d integrate %0d hold %0d sample lead %0d valid delay %0d",
             WAKE_CYCLES, SETTLE_CYCLES, INTEGRATE_CYCLES, HOLD_CYCLES,
             SAMPLE_LEAD_CYCLES, VALID_DELAY_CYCLES);
    $display("planned %0d", planned);

    model_reset();
    tracker_reset();
    last_req_rise = 0.0;
    edge_index    = 0;
    model_rises   = 0;
    valid_rises   = 0;
    for (int kind = 0; kind < KINDS; kind++)
      kind_totals[kind] = 0;

    for (int slot = 0; slot < slot_mode.size(); slot++) begin
      for (int width = 0; width < $size(widths); width++)
        for (int phase = 0; phase < $size(phases); phase++)
          pulse_case(slot, widths[width], phases[phase]);
      for (int phase = 0; phase < $size(reset_phases); phase++)
        reset_case(slot, reset_phases[phase]);
    end

    for (int kind = 0; kind < KINDS; kind++)
      if (kind_totals[kind] > 0)
        $display("failures %s %0d", kind_name(kind), kind_totals[kind]);
    $display("tally %0d cases %0d passed %0d failed", case_index, cases_passed, cases_failed);
    $finish;
  end

endmodule
