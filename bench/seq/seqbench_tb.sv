// ------------------------------------------------------------------
// seqbench_tb.sv  self-checking sequencer bench around the model
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module seqbench_tb;

  // ------------------------------------------------------------------
  // Specified sequence
  // ------------------------------------------------------------------

  // The counts are written here, not read from the RTL, so that a retuned
  // count in the RTL fails the bench.
  localparam int WAKE_CYCLES        = 14;
  localparam int SETTLE_CYCLES      = 6;
  localparam int INTEGRATE_CYCLES   = 8;
  localparam int HOLD_CYCLES        = 2;
  localparam int SAMPLE_LEAD_CYCLES = 3;
  localparam int VALID_DELAY_CYCLES = 2;

  localparam real PERIOD = 500.0;

  // Outputs are judged 5 ns after their cause. That covers the cell delays
  // of a gate-level run and is shorter than the gap to any clock edge.
  localparam real RESPONSE = 5.0;

  // ------------------------------------------------------------------
  // Bench settings
  // ------------------------------------------------------------------

  // Each conversion gets its own sensor difference current, one of LEVELS
  // steps, and the current between conversions lies halfway between two
  // steps, so a held VOUT names the conversion it came from.
  localparam real VDDA          = 1.8;
  localparam real IDR           = 3.0e-6;
  localparam real LEVEL_STEP    = 80.0e-9;
  localparam int  LEVELS        = 16;
  localparam int  LEVEL_STRIDE  = 7;
  localparam real IDLE_DELTA    = 7.5 * LEVEL_STEP;

  localparam real STILL_LIMIT   = 1.0e-3;
  localparam int  SEED          = 11;
  localparam int  RANDOM_CASES  = 24;
  localparam int  RANDOM_CYCLES = 160;
  localparam int  CASE_CYCLES   = 400;

  // states as the bench numbers them
  localparam int SLEEP     = 0;
  localparam int WAKE      = 1;
  localparam int SETTLE    = 2;
  localparam int INTEGRATE = 3;
  localparam int HOLD      = 4;

  // check kinds
  localparam int PINS          = 0;
  localparam int VALID_PIN     = 1;
  localparam int UNKNOWN       = 2;
  localparam int VALID_REQ_LOW = 3;
  localparam int VALID_TIMING  = 4;
  localparam int STALE_VALID   = 5;
  localparam int NO_VALID      = 6;
  localparam int RESET_OUTPUTS = 7;
  localparam int ASLEEP        = 8;
  localparam int VOUT_NUMBER   = 9;
  localparam int VOUT_STILL    = 10;
  localparam int VOUT_RESULT   = 11;
  localparam int CALIBRATION   = 12;
  localparam int SLOT          = 13;
  localparam int KINDS         = 14;

  // ------------------------------------------------------------------
  // Model and stimulus
  // ------------------------------------------------------------------

  logic clk = 1'b0;
  logic rst_n;
  logic req;
  logic cont;
  real  vdda = VDDA;
  real  ids  = IDR + IDLE_DELTA;
  real  idr  = IDR;
  real  vout;
  logic model_valid;

  vasgate dut (
    .vdda  (vdda),
    .clk   (clk),
    .rst_n (rst_n),
    .req   (req),
    .cont  (cont),
    .ids   (ids),
    .idr   (idr),
    .vout  (vout),
    .valid (model_valid)
  );

  // sequencer pins inside the model
  wire en       = dut.seq.en;
  wire reset    = dut.seq.reset;
  wire sample   = dut.seq.sample;
  wire sample_n = dut.seq.sample_n;
  wire valid    = dut.seq.valid;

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
      PINS:          return "pins";
      VALID_PIN:     return "valid_pin";
      UNKNOWN:       return "unknown";
      VALID_REQ_LOW: return "valid_req_low";
      VALID_TIMING:  return "valid_timing";
      STALE_VALID:   return "stale_valid";
      NO_VALID:      return "no_valid";
      RESET_OUTPUTS: return "reset_outputs";
      ASLEEP:        return "asleep";
      VOUT_NUMBER:   return "vout_number";
      VOUT_STILL:    return "vout_still";
      VOUT_RESULT:   return "vout_result";
      CALIBRATION:   return "calibration";
      SLOT:          return "slot";
      default:       return "other";
    endcase
  endfunction

  function automatic bit is_number(input real value);
    return value == value && value < 1.0e30 && value > -1.0e30;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // ------------------------------------------------------------------
  // Seeded phases and widths
  // ------------------------------------------------------------------

  integer seed = SEED;

  function automatic real random_phase();
    return 0.02 + 0.96 * real'($unsigned($random(seed)) % 100000) / 100000.0;
  endfunction

  // A pulse never ends on a clock edge, where the bench and the design
  // would race.
  function automatic real clear_width(input real phase, input real width);
    real fraction;

    fraction = phase + width - $floor(phase + width);
    if (fraction < 0.02 || fraction > 0.98)
      return width + 0.05;
    return width;
  endfunction

  // ------------------------------------------------------------------
  // Checks
  // ------------------------------------------------------------------

  int    made   [0:KINDS-1];
  int    failed [0:KINDS-1];
  bit    case_kinds [0:KINDS-1];
  string first_failure;
  bit    in_case = 1'b0;

  task automatic check(input int kind, input bit good, input string message);
    if (!in_case) return;
    made[kind]++;
    if (good) return;
    failed[kind]++;
    case_kinds[kind] = 1'b1;
    if (first_failure == "")
      first_failure = $sformatf("%0.3f us %s: %s", $realtime / 1000.0, kind_name(kind), message);
  endtask

  // Icarus gives a wrong $isunknown on a concatenation, so the reduction
  // is used instead.
  function automatic bit outputs_unknown();
    return (^{en, reset, sample, sample_n, valid, model_valid}) === 1'bx;
  endfunction

  function automatic string outputs();
    return $sformatf("en reset sample sample_n valid model_valid %b%b%b%b%b%b",
                     en, reset, sample, sample_n, valid, model_valid);
  endfunction

  function automatic bit at_reset_levels();
    return en === 1'b0 && reset === 1'b0 && sample === 1'b0 && sample_n === 1'b1 &&
           valid === 1'b0 && model_valid === 1'b0;
  endfunction

  // ------------------------------------------------------------------
  // Reference sequence
  // ------------------------------------------------------------------

  // The reference sees req through the synchroniser as the design describes
  // it: a cycle counts as high only if req was high from the edge that
  // opened it to the edge that closes it.
  event    stepped;
  int      edge_index;
  bit      m_high, m_sync, m_last, m_cont_meta, m_cont_sync;
  int      m_state, m_age;
  bit      m_en, m_reset, m_sample, m_valid;
  int      m_entries [0:4];
  int      m_hold_edge;
  realtime m_conversion_start;
  realtime m_hold_start;
  int      m_conversion;
  int      m_hold_conversion;
  bit      m_started, m_stopped;
  realtime last_req_rise;
  int      model_rises;
  int      conversions;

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
    m_stopped          = 1'b1;
    for (int state = 0; state <= HOLD; state++)
      m_entries[state] = 0;
  endtask

  task automatic model_step();
    int next;
    bit clean;

    next = m_state;
    case (m_state)
      SLEEP:     if (m_sync && !m_last)                       next = WAKE;
      WAKE:      if (m_age == WAKE_CYCLES - 1)                next = SETTLE;
      SETTLE:    if (m_age == SETTLE_CYCLES - 1)              next = INTEGRATE;
      INTEGRATE: if (m_age == INTEGRATE_CYCLES - 1)           next = HOLD;
      HOLD:      if (m_cont_sync && m_age >= HOLD_CYCLES - 1) next = SETTLE;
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
      if (next == WAKE || (next == SETTLE && m_state == HOLD)) begin
        m_conversion_start = $realtime;
        conversions++;
        m_conversion = conversions;
        m_started    = 1'b1;
      end
      if (next == HOLD) begin
        m_hold_edge       = edge_index;
        m_hold_start      = m_conversion_start;
        m_hold_conversion = m_conversion;
      end
      if (next == HOLD || next == SLEEP)
        m_stopped = 1'b1;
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
  // Sensor current of each conversion
  // ------------------------------------------------------------------

  function automatic int level_of(input int conversion);
    return (conversion * LEVEL_STRIDE) % LEVELS;
  endfunction

  task automatic drive_sensor();
    if (m_started)
      ids = IDR + level_of(m_conversion) * LEVEL_STEP;
    else if (m_stopped)
      ids = IDR + IDLE_DELTA;
    m_started = 1'b0;
    m_stopped = 1'b0;
  endtask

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
    check(PINS, en === m_en && reset === m_reset && sample === m_sample &&
                sample_n === !m_sample && valid === expected_valid,
          $sformatf("reference %s age %0d expects en reset sample sample_n valid %b%b%b%b%b, design gives %b%b%b%b%b",
                    state_name(m_state), m_age, m_en, m_reset, m_sample,
                    !m_sample, expected_valid, en, reset, sample, sample_n, valid));
    check(VALID_PIN, model_valid === expected_valid,
          $sformatf("model VALID %b, reference %b", model_valid, expected_valid));
    check(VOUT_NUMBER, is_number(vout), $sformatf("VOUT is %g", vout));
  endtask

  always @(negedge rst_n) tracker_reset();

  always @(posedge clk) begin
    edge_time = $realtime;
    #(PERIOD / 4);
    if (rst_n === 1'b1) begin
      check(UNKNOWN, !outputs_unknown(), outputs());
      tracker_step();
    end else begin
      tracker_reset();
    end
    compare();
    still();
    drive_sensor();
  end

  always @(negedge clk) still();

  // ------------------------------------------------------------------
  // Valid monitors
  // ------------------------------------------------------------------

  always @(en, reset, sample, sample_n, valid, model_valid)
    if (rst_n === 1'b1 && outputs_unknown())
      check(UNKNOWN, 1'b0, outputs());

  always @(negedge req) begin
    #(RESPONSE);
    if (rst_n === 1'b1)
      check(VALID_REQ_LOW, valid === 1'b0 && model_valid === 1'b0,
            $sformatf("VALID %b, model VALID %b after req fell", valid, model_valid));
  end

  always @(negedge rst_n) begin
    #(RESPONSE);
    check(RESET_OUTPUTS, at_reset_levels(), {outputs(), " after rst_n fell"});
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
      check(VALID_REQ_LOW, req_level === 1'b1, "VALID rose with req low");
      check(VALID_TIMING, hold_good &&
                          rise - hold_time - VALID_DELAY_CYCLES * PERIOD <= RESPONSE &&
                          hold_time + VALID_DELAY_CYCLES * PERIOD - rise <= RESPONSE,
            $sformatf("VALID rose at %0.3f us after a HOLD entry at %0.3f us, integration %s",
                      rise / 1000.0, hold_time / 1000.0, hold_good ? "whole" : "not whole"));
      check(STALE_VALID, hold_start >= 0.0 && hold_start > req_rise,
            $sformatf("VALID rose at %0.3f us for a conversion begun before req last rose at %0.3f us",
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
  // Held output
  // ------------------------------------------------------------------

  real vout_table [0:LEVELS-1];
  bit  level_seen [0:LEVELS-1];
  bit  recording  = 1'b0;
  bit  calibrated = 1'b0;
  real tolerance  = 0.0;
  real held_vout;
  bit  held       = 1'b0;

  // VOUT is read 1 ps after the model's VALID rises, after the events of
  // that instant, and must then stay put while VALID is high.
  task automatic judge_held();
    int level;

    #0.001;
    if (model_valid !== 1'b1) return;
    held_vout = vout;
    held      = 1'b1;
    level     = level_of(m_hold_conversion);
    if (recording) begin
      vout_table[level] = vout;
      level_seen[level] = 1'b1;
    end else if (calibrated) begin
      check(VOUT_RESULT, is_number(vout) && magnitude(vout - vout_table[level]) <= tolerance,
            $sformatf("VOUT %0.4f V under VALID, conversion %0d at level %0d gave %0.4f V",
                      vout, m_hold_conversion, level, vout_table[level]));
    end
  endtask

  always @(posedge model_valid) begin
    fork
      judge_held();
    join_none
  end

  always @(negedge model_valid) held = 1'b0;

  task automatic still();
    if (held && model_valid === 1'b1)
      check(VOUT_STILL, magnitude(vout - held_vout) <= STILL_LIMIT,
            $sformatf("VOUT moved from %0.4f V to %0.4f V under VALID", held_vout, vout));
  endtask

  // ------------------------------------------------------------------
  // Case record
  // ------------------------------------------------------------------

  int case_index   = 0;
  int cases_passed = 0;
  int cases_failed = 0;

  task automatic start_case(input bit continuous, input real rise_phase);
    in_case = 1'b0;
    rst_n   = 1'b0;
    req     = 1'b0;
    cont    = continuous;
    repeat (3) @(stepped);

    for (int kind = 0; kind < KINDS; kind++)
      case_kinds[kind] = 1'b0;
    first_failure = "";
    in_case       = 1'b1;
    check(RESET_OUTPUTS, at_reset_levels(), outputs());

    #(0.5 * PERIOD) rst_n = 1'b1;
    repeat (2) @(stepped);
    #(rise_phase * PERIOD) req = 1'b1;
  endtask

  task automatic finish_case(input string name, input bit want_valid,
                             input int model_before, input int design_before);
    string verdict;

    // after the edge that ended the case has reached the pins
    #(PERIOD / 4);
    if (want_valid) begin
      check(NO_VALID, model_rises - model_before >= 1,
            "the reference raised no VALID after the event, so the case is too short");
      check(NO_VALID, valid_rises - design_before >= model_rises - model_before,
            $sformatf("VALID rose %0d times after the event, the reference %0d",
                      valid_rises - design_before, model_rises - model_before));
    end

    // req falls and the macro sleeps
    @(stepped);
    #(random_phase() * PERIOD) req = 1'b0;
    repeat (4) @(stepped);
    #(PERIOD / 2);
    check(ASLEEP, en === 1'b0 && valid === 1'b0 && model_valid === 1'b0,
          {outputs(), " after req fell"});
    in_case = 1'b0;

    verdict = "";
    for (int kind = 0; kind < KINDS; kind++)
      if (case_kinds[kind])
        verdict = {verdict, " ", kind_name(kind)};
    case_index++;
    if (verdict == "") begin
      cases_passed++;
      $display("case %04d %s: pass", case_index, name);
    end else begin
      cases_failed++;
      $display("case %04d %s: FAIL%s (first: %s)", case_index, name, verdict, first_failure);
    end
  endtask

  // ------------------------------------------------------------------
  // Slots
  // ------------------------------------------------------------------

  // mode, state, entry of that state, cycle into it
  typedef struct packed {
    int mode;
    int state;
    int occurrence;
    int cycle;
  } slot_t;

  slot_t slots      [0:63];
  slot_t cont_slots [0:63];
  int    slot_count = 0;
  int    cont_count = 0;

  task automatic add_slot(input int mode, input int state, input int occurrence, input int cycle);
    slots[slot_count] = make_slot(mode, state, occurrence, cycle);
    slot_count++;
  endtask

  task automatic add_cont_slot(input int mode, input int state, input int occurrence,
                               input int cycle);
    cont_slots[cont_count] = make_slot(mode, state, occurrence, cycle);
    cont_count++;
  endtask

  function automatic slot_t make_slot(input int mode, input int state, input int occurrence,
                                      input int cycle);
    slot_t slot;

    slot.mode       = mode;
    slot.state      = state;
    slot.occurrence = occurrence;
    slot.cycle      = cycle;
    return slot;
  endfunction

  function automatic string slot_name(input slot_t slot);
    return $sformatf("%s %s occurrence %0d cycle %0d", mode_name(slot.mode),
                     state_name(slot.state), slot.occurrence, slot.cycle);
  endfunction

  task automatic wait_slot(input slot_t slot);
    if (slot.state == SLEEP) begin
      @(stepped);
      check(SLOT, m_state == SLEEP, "the reference left SLEEP too early");
      return;
    end
    for (int step = 0; step < CASE_CYCLES; step++) begin
      @(stepped);
      if (m_state == slot.state && m_entries[slot.state] == slot.occurrence &&
          m_age == slot.cycle) begin
        check(SLOT, 1'b1, "");
        return;
      end
    end
    check(SLOT, 1'b0, "the reference never reached the slot");
  endtask

  function automatic int settle_cycles_after(input bit continuous);
    int cycles;

    cycles = 4 + WAKE_CYCLES + SETTLE_CYCLES + INTEGRATE_CYCLES + VALID_DELAY_CYCLES + 4;
    if (continuous)
      cycles += SETTLE_CYCLES + INTEGRATE_CYCLES + HOLD_CYCLES;
    return cycles;
  endfunction

  // ------------------------------------------------------------------
  // Cases
  // ------------------------------------------------------------------

  // continuous conversions through every level
  task automatic calibration_case();
    int  model_before, design_before;
    real mean_step, step, least;
    bit  good;

    model_before  = model_rises;
    design_before = valid_rises;
    for (int level = 0; level < LEVELS; level++)
      level_seen[level] = 1'b0;
    start_case(1'b1, 0.4);
    recording = 1'b1;
    for (int cycle = 0; cycle < 40 * LEVELS && model_rises - model_before < LEVELS + 1; cycle++)
      @(stepped);
    repeat (2) @(stepped);
    recording = 1'b0;

    good = 1'b1;
    for (int level = 0; level < LEVELS; level++)
      good &= level_seen[level] && is_number(vout_table[level]);
    mean_step = (vout_table[LEVELS-1] - vout_table[0]) / (LEVELS - 1);
    least     = 1.0e30;
    for (int level = 0; good && level < LEVELS - 1; level++) begin
      step = vout_table[level+1] - vout_table[level];
      if (step * mean_step <= 0.0 || magnitude(step) < 0.5 * magnitude(mean_step))
        good = 1'b0;
      if (magnitude(step) < least)
        least = magnitude(step);
    end
    if (magnitude(mean_step) < 1.0e-3)
      good = 1'b0;
    check(CALIBRATION, good,
          $sformatf("VOUT levels from %0.4f V to %0.4f V are not distinct and in order",
                    vout_table[0], vout_table[LEVELS-1]));
    if (good) begin
      calibrated = 1'b1;
      tolerance  = 0.25 * least;
    end
    $display("calibration VOUT %0.4f V at level 0, %0.4f V at level %0d, least step %0.2f mV, tolerance %0.2f mV",
             vout_table[0], vout_table[LEVELS-1], LEVELS - 1, least * 1.0e3, tolerance * 1.0e3);

    finish_case("continuous calibration levels 16", 1'b1, model_before, design_before);
  endtask

  task automatic pulse_case(input slot_t slot, input real width, input real phase);
    int model_before, design_before;

    width = clear_width(phase, width);
    start_case(slot.mode, 0.4);
    wait_slot(slot);
    #(phase * PERIOD) req = 1'b0;
    #(width * PERIOD) req = 1'b1;
    model_before  = model_rises;
    design_before = valid_rises;

    repeat (settle_cycles_after(slot.mode)) @(stepped);
    finish_case($sformatf("%s pulse %s width %0.2f phase %0.2f", mode_name(slot.mode),
                          slot_name(slot), width, phase),
                1'b1, model_before, design_before);
  endtask

  // req stays high, so a new conversion starts when rst_n is released
  task automatic reset_case(input slot_t slot, input real width, input real phase);
    int model_before, design_before;

    width = clear_width(phase, width);
    start_case(slot.mode, 0.4);
    wait_slot(slot);
    #(phase * PERIOD) rst_n = 1'b0;
    #(width * PERIOD) rst_n = 1'b1;
    model_before  = model_rises;
    design_before = valid_rises;

    repeat (settle_cycles_after(slot.mode)) @(stepped);
    finish_case($sformatf("%s reset %s width %0.2f phase %0.2f", mode_name(slot.mode),
                          slot_name(slot), width, phase),
                1'b1, model_before, design_before);
  endtask

  task automatic rise_case(input bit continuous, input real phase);
    int model_before, design_before;

    model_before  = model_rises;
    design_before = valid_rises;
    start_case(continuous, phase);
    repeat (settle_cycles_after(continuous)) @(stepped);
    finish_case($sformatf("%s rise phase %0.2f", mode_name(continuous), phase),
                1'b1, model_before, design_before);
  endtask

  // CONT is inverted at the slot, and put back after width cycles when
  // width is not zero. A short CONT pulse in a single-mode HOLD that no
  // clock edge samples starts nothing, so no VALID is asked for there.
  task automatic cont_case(input slot_t slot, input real width, input real phase);
    int model_before, design_before;
    bit want_valid;

    if (width > 0.0)
      width = clear_width(phase, width);
    start_case(slot.mode, 0.4);
    wait_slot(slot);
    #(phase * PERIOD) cont = ~cont;
    if (width > 0.0)
      #(width * PERIOD) cont = ~cont;
    model_before  = model_rises;
    design_before = valid_rises;

    want_valid = slot.mode == 1 || slot.state != HOLD || width == 0.0;

    repeat (settle_cycles_after(1'b1)) @(stepped);
    finish_case($sformatf("%s cont %s width %0.2f phase %0.2f", mode_name(slot.mode),
                          slot_name(slot), width, phase),
                want_valid, model_before, design_before);
  endtask

  // Seeded REQ edges and low pulses, CONT changes and rst_n pulses at
  // random phases. Each pin has its own process and seed, so an edge of one
  // can land while another pin's pulse is under way.
  bit     random_active = 1'b0;
  integer req_seed      = SEED + 1;
  integer cont_seed     = SEED + 2;
  integer reset_seed    = SEED + 3;

  task automatic draw(inout integer state, input real low, input real high, output real value);
    value = low + (high - low) * real'($unsigned($random(state)) % 100000) / 100000.0;
  endtask

  initial forever begin
    real phase, width, chance;

    @(stepped);
    if (random_active) begin
      draw(req_seed, 0.02, 0.98, phase);
      draw(req_seed, 0.0, 1.0, chance);
      draw(req_seed, 0.05, 2.5, width);
      width = clear_width(phase, width);
      if (req === 1'b1 && chance < 0.015) begin
        #(phase * PERIOD) req = 1'b0;
      end else if (req === 1'b1 && chance < 0.045) begin
        #(phase * PERIOD) req = 1'b0;
        #(width * PERIOD) req = 1'b1;
      end else if (req === 1'b0 && chance < 0.3) begin
        #(phase * PERIOD) req = 1'b1;
      end
    end
  end

  initial forever begin
    real phase, chance;

    @(stepped);
    if (random_active) begin
      draw(cont_seed, 0.02, 0.98, phase);
      draw(cont_seed, 0.0, 1.0, chance);
      if (chance < 0.03)
        #(phase * PERIOD) cont = ~cont;
    end
  end

  initial forever begin
    real phase, width, chance;

    @(stepped);
    if (random_active) begin
      draw(reset_seed, 0.02, 0.98, phase);
      draw(reset_seed, 0.0, 1.0, chance);
      draw(reset_seed, 0.1, 3.0, width);
      width = clear_width(phase, width);
      if (chance < 0.006) begin
        #(phase * PERIOD) rst_n = 1'b0;
        #(width * PERIOD) rst_n = 1'b1;
      end
    end
  end

  task automatic random_case(input int index);
    bit continuous;

    continuous = $unsigned($random(seed)) % 2;
    start_case(continuous, random_phase());
    random_active = 1'b1;
    repeat (RANDOM_CYCLES) @(stepped);
    random_active = 1'b0;

    // let pulses under way end
    repeat (4) @(stepped);
    finish_case($sformatf("%s random %0d cycles %0d", mode_name(continuous), index, RANDOM_CYCLES),
                1'b0, model_rises, valid_rises);
  endtask

  // ------------------------------------------------------------------
  // Plan
  // ------------------------------------------------------------------

  real pulse_widths [0:3];
  real reset_widths [0:1];
  real cont_widths  [0:1];
  real fixed_phases [0:4];
  int  cycles;
  int  cycle_limit;

  always @(posedge clk) begin
    cycles++;
    if (cycle_limit > 0 && cycles > cycle_limit) begin
      $display("watchdog %0d cycles", cycles);
      $fatal(1, "the bench ran past its cycle limit");
    end
  end

  initial begin
    int  planned;
    int  total;
    real phase;

    pulse_widths[0] = 0.1;
    pulse_widths[1] = 0.3;
    pulse_widths[2] = 1.0;
    pulse_widths[3] = 2.0;

    reset_widths[0] = 0.3;
    reset_widths[1] = 2.5;

    cont_widths[0] = 0.0;
    cont_widths[1] = 0.3;

    fixed_phases[0] = 0.05;
    fixed_phases[1] = 0.30;
    fixed_phases[2] = 0.55;
    fixed_phases[3] = 0.80;
    fixed_phases[4] = 0.97;

    // single mode
    add_slot(0, SLEEP,     1, 0);
    add_slot(0, WAKE,      1, 0);
    add_slot(0, WAKE,      1, 6);
    add_slot(0, WAKE,      1, WAKE_CYCLES - 1);
    add_slot(0, SETTLE,    1, 0);
    add_slot(0, SETTLE,    1, SETTLE_CYCLES - SAMPLE_LEAD_CYCLES);
    add_slot(0, SETTLE,    1, SETTLE_CYCLES - 1);
    add_slot(0, INTEGRATE, 1, 0);
    add_slot(0, INTEGRATE, 1, 4);
    add_slot(0, INTEGRATE, 1, INTEGRATE_CYCLES - 1);
    add_slot(0, HOLD,      1, 0);
    add_slot(0, HOLD,      1, 1);
    add_slot(0, HOLD,      1, VALID_DELAY_CYCLES);
    add_slot(0, HOLD,      1, VALID_DELAY_CYCLES + 2);

    // continuous mode, mostly in the second conversion
    add_slot(1, SLEEP,     1, 0);
    add_slot(1, WAKE,      1, 0);
    add_slot(1, WAKE,      1, WAKE_CYCLES - 1);
    add_slot(1, SETTLE,    1, 0);
    add_slot(1, INTEGRATE, 1, INTEGRATE_CYCLES - 1);
    add_slot(1, HOLD,      1, 0);
    add_slot(1, HOLD,      1, HOLD_CYCLES - 1);
    add_slot(1, SETTLE,    2, 0);
    add_slot(1, SETTLE,    2, SETTLE_CYCLES - SAMPLE_LEAD_CYCLES - 1);
    add_slot(1, SETTLE,    2, SETTLE_CYCLES - 1);
    add_slot(1, INTEGRATE, 2, 0);
    add_slot(1, INTEGRATE, 2, INTEGRATE_CYCLES - 1);
    add_slot(1, HOLD,      2, 0);
    add_slot(1, HOLD,      2, HOLD_CYCLES - 1);

    // CONT rises in single mode and falls in continuous mode
    add_cont_slot(0, WAKE,      1, 5);
    add_cont_slot(0, SETTLE,    1, 2);
    add_cont_slot(0, INTEGRATE, 1, 6);
    add_cont_slot(0, HOLD,      1, 0);
    add_cont_slot(0, HOLD,      1, 1);
    add_cont_slot(0, HOLD,      1, 3);
    add_cont_slot(1, WAKE,      1, 5);
    add_cont_slot(1, HOLD,      1, 0);
    add_cont_slot(1, SETTLE,    2, 1);
    add_cont_slot(1, INTEGRATE, 2, 3);
    add_cont_slot(1, HOLD,      2, 0);
    add_cont_slot(1, HOLD,      2, 1);

    planned = 1 +
              slot_count * ($size(pulse_widths) * ($size(fixed_phases) + 2) +
                              $size(reset_widths) * 4) +
              2 * 16 +
              cont_count * $size(cont_widths) * 4 +
              RANDOM_CASES;
    cycle_limit = planned * CASE_CYCLES;
    $display("sequence wake %0d settle %0d integrate %0d hold %0d sample lead %0d valid delay %0d",
             WAKE_CYCLES, SETTLE_CYCLES, INTEGRATE_CYCLES, HOLD_CYCLES,
             SAMPLE_LEAD_CYCLES, VALID_DELAY_CYCLES);
    $display("seed %0d", SEED);
    $display("planned %0d", planned);

    model_reset();
    tracker_reset();
    last_req_rise = 0.0;
    edge_index    = 0;
    model_rises   = 0;
    valid_rises   = 0;
    conversions   = 0;
    for (int kind = 0; kind < KINDS; kind++) begin
      made[kind]   = 0;
      failed[kind] = 0;
    end

    calibration_case();

    for (int slot = 0; slot < slot_count; slot++) begin
      for (int width = 0; width < $size(pulse_widths); width++) begin
        for (int phase = 0; phase < $size(fixed_phases); phase++)
          pulse_case(slots[slot], pulse_widths[width], fixed_phases[phase]);
        repeat (2) pulse_case(slots[slot], pulse_widths[width], random_phase());
      end
      for (int width = 0; width < $size(reset_widths); width++) begin
        reset_case(slots[slot], reset_widths[width], 0.30);
        reset_case(slots[slot], reset_widths[width], 0.97);
        repeat (2) reset_case(slots[slot], reset_widths[width], random_phase());
      end
    end

    for (int continuous = 0; continuous < 2; continuous++)
      for (int index = 0; index < 16; index++) begin
        phase = index < 8 ? 0.03 + 0.134 * index : random_phase();
        rise_case(continuous, phase);
      end

    for (int slot = 0; slot < cont_count; slot++)
      for (int width = 0; width < $size(cont_widths); width++) begin
        cont_case(cont_slots[slot], cont_widths[width], 0.05);
        cont_case(cont_slots[slot], cont_widths[width], 0.55);
        cont_case(cont_slots[slot], cont_widths[width], 0.97);
        cont_case(cont_slots[slot], cont_widths[width], random_phase());
      end

    for (int index = 1; index <= RANDOM_CASES; index++)
      random_case(index);

    // A kind that was never checked counts as one failure.
    total = 0;
    for (int kind = 0; kind < KINDS; kind++) begin
      if (made[kind] == 0)
        failed[kind] = 1;
      total += failed[kind];
      $display("checks %s made %0d failed %0d", kind_name(kind), made[kind], failed[kind]);
    end
    $display("conversions %0d valid %0d cycles %0d", conversions, valid_rises, cycles);
    $display("tally %0d cases %0d passed %0d failed", case_index, cases_passed, cases_failed);
    $display("failures = %0d", total);
    $finish;
  end

endmodule
