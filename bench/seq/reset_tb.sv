// ------------------------------------------------------------------
// reset_tb.sv  unknown outputs of the sequencer around reset
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 500.0;

  // Outputs are judged 20 ns after rst_n falls, well past the unit delays
  // of a gate-level run.
  localparam real RESPONSE = 20.0;

  localparam real VDDA        = 1.8;
  localparam real IDR         = 3.0e-6;
  localparam real IDS         = 3.6e-6;
  localparam int  SEED        = 23;
  localparam int  CYCLE_LIMIT = 20000;

  // Edges from the REQ rise after which rst_n falls, chosen to land in
  // every state of the specified sequence. The pin states reached are
  // counted, and each must be met in both modes.
  localparam int OFFSETS = 14;

  // pin states at the fall of rst_n
  localparam int ASLEEP        = 0;
  localparam int RESET_CLOSED  = 1;
  localparam int BOTH_CLOSED   = 2;
  localparam int SAMPLE_CLOSED = 3;
  localparam int BOTH_OPEN     = 4;
  localparam int VALID_HIGH    = 5;
  localparam int GROUPS        = 6;

  logic clk = 1'b0;
  logic rst_n;
  logic req  = 1'b0;
  logic cont = 1'b0;
  real  vdda = VDDA;
  real  ids  = IDS;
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

  function automatic string mode_name(input int mode);
    if (mode == 1) return "continuous";
    return "single";
  endfunction

  function automatic string group_name(input int group);
    case (group)
      ASLEEP:        return "EN low";
      RESET_CLOSED:  return "reset closed";
      BOTH_CLOSED:   return "reset and sample closed";
      SAMPLE_CLOSED: return "sample closed";
      BOTH_OPEN:     return "both switches open";
      VALID_HIGH:    return "VALID high";
      default:       return "none";
    endcase
  endfunction

  // ------------------------------------------------------------------
  // Unknown count
  // ------------------------------------------------------------------

  bit    armed    = 1'b0;
  int    samples  = 0;
  int    unknowns = 0;
  int    cycles   = 0;
  string first_unknown = "";

  function automatic bit unknown(input logic level);
    return level !== 1'b0 && level !== 1'b1;
  endfunction

  task automatic sample_outputs();
    int count;

    if (!armed) return;
    count = unknown(en) + unknown(reset) + unknown(sample) + unknown(sample_n) +
            unknown(valid) + unknown(model_valid);
    if (!(vout == vout))
      count++;
    samples++;
    unknowns += count;
    if (count > 0 && first_unknown == "")
      first_unknown = $sformatf("%0.3f us: en reset sample sample_n valid model_valid %b%b%b%b%b%b vout %g",
                                $realtime / 1000.0, en, reset, sample, sample_n, valid,
                                model_valid, vout);
  endtask

  // Outputs are sampled a quarter and three quarters into each cycle, and
  // after every fall of rst_n once the first has armed the count.
  always @(posedge clk) begin
    cycles++;
    if (cycles > CYCLE_LIMIT) begin
      $display("watchdog %0d cycles", cycles);
      $fatal(1, "the reset test ran past its cycle limit");
    end
    #(PERIOD / 4) sample_outputs();
    #(PERIOD / 2) sample_outputs();
  end

  always @(negedge rst_n) begin
    #(RESPONSE);
    armed = 1'b1;
    sample_outputs();
  end

  // ------------------------------------------------------------------
  // Seeded input noise
  // ------------------------------------------------------------------

  // While noisy is set, REQ and CONT take random levels at random phases.
  integer seed  = SEED;
  bit     noisy = 1'b0;

  function automatic real random_phase();
    return 0.02 + 0.96 * real'($unsigned($random(seed)) % 100000) / 100000.0;
  endfunction

  always @(posedge clk) begin
    real phase;
    int  draw;

    if (noisy) begin
      phase = random_phase();
      draw  = $unsigned($random(seed)) % 8;
      #(phase * PERIOD);
      if (noisy) begin
        if (draw[0]) req  = ~req;
        if (draw[1]) cont = ~cont;
      end
    end
  end

  // ------------------------------------------------------------------
  // Resets
  // ------------------------------------------------------------------

  int offsets  [0:OFFSETS-1];
  int asserted [0:1][0:GROUPS-1];
  int resets   = 0;

  function automatic int pin_group();
    if (en !== 1'b1)      return ASLEEP;
    if (valid === 1'b1)   return VALID_HIGH;
    if (reset && sample)  return BOTH_CLOSED;
    if (sample)           return SAMPLE_CLOSED;
    if (reset)            return RESET_CLOSED;
    return BOTH_OPEN;
  endfunction

  // rst_n falls at a random phase, stays low for 0.2 to 3 cycles with the
  // inputs running, and is released at a random phase.
  task automatic pulse_reset(input int mode);
    real phase, width, fraction;

    phase = random_phase();
    width = 0.2 + 2.8 * real'($unsigned($random(seed)) % 1000) / 1000.0;
    fraction = phase + width - $floor(phase + width);
    if (fraction < 0.02 || fraction > 0.98)
      width += 0.05;
    #(phase * PERIOD);
    asserted[mode][pin_group()]++;
    resets++;
    noisy = 1'b1;
    rst_n = 1'b0;
    #(width * PERIOD);
    rst_n = 1'b1;
    noisy = 1'b0;
  endtask

  task automatic run_to(input int mode, input int offset);
    @(posedge clk);
    #(0.6 * PERIOD);
    req  = 1'b0;
    cont = mode;
    repeat (4) @(posedge clk);
    #(random_phase() * PERIOD) req = 1'b1;
    repeat (offset) @(posedge clk);
  endtask

  initial begin
    string short;

    offsets[0]  = 1;
    offsets[1]  = 4;
    offsets[2]  = 10;
    offsets[3]  = 16;
    offsets[4]  = 18;
    offsets[5]  = 21;
    offsets[6]  = 24;
    offsets[7]  = 29;
    offsets[8]  = 31;
    offsets[9]  = 32;
    offsets[10] = 34;
    offsets[11] = 38;
    offsets[12] = 46;
    offsets[13] = 52;

    // power-up: registers unknown, rst_n unknown for 1 ns and then asserted
    // with the clock and the inputs running
    rst_n = 1'bx;
    noisy = 1'b1;
    #1 rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #(random_phase() * PERIOD) rst_n = 1'b1;
    resets++;
    repeat (30) @(posedge clk);
    noisy = 1'b0;

    // again in every state of both modes
    for (int mode = 0; mode < 2; mode++)
      for (int index = 0; index < OFFSETS; index++) begin
        run_to(mode, offsets[index]);
        pulse_reset(mode);
        repeat (6) @(posedge clk);
      end

    short = "";
    for (int mode = 0; mode < 2; mode++)
      for (int group = 0; group < GROUPS; group++) begin
        $display("asserted %s %s %0d", mode_name(mode), group_name(group), asserted[mode][group]);
        if (asserted[mode][group] == 0)
          short = {short, " ", mode_name(mode), " ", group_name(group)};
      end
    if (short != "")
      $display("coverage short:%s", short);
    if (first_unknown != "")
      $display("first unknown %s", first_unknown);
    $display("resets %0d samples %0d cycles %0d", resets, samples, cycles);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
