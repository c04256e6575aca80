// ------------------------------------------------------------------
// model_tb.sv  conversions of the channel model in Icarus
// ------------------------------------------------------------------

module model_tb;

  timeunit 1ns;
  timeprecision 1ps;

  real  vdda = 1.8;
  real  ids  = 0.0;
  real  idr  = 0.0;
  real  vout;
  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic req   = 1'b0;
  logic cont  = 1'b1;
  logic valid;

  vasgate dut (
    .vdda  (vdda),
    .clk   (clk),
    .rst_n (rst_n),
    .req   (req),
    .cont  (cont),
    .ids   (ids),
    .idr   (idr),
    .vout  (vout),
    .valid (valid)
  );

  // 2 MHz
  always #250 clk = ~clk;

  // ------------------------------------------------------------------
  // Stimulus
  // ------------------------------------------------------------------

  // The stimulus file holds one "ids idr" line, in A, for each conversion
  // of a continuous run from a cold start. Each pair is applied 1.2 us
  // after the sample switch opens on the conversion before, early in
  // SETTLE, as the transistor bench steps its pressure. Each output is read
  // 2 us after its own sample switch opens, inside the VALID window.
  real   sense [$];
  real   refer [$];
  string stimulus_path, result_path;
  int    result;

  task automatic read_stimulus();
    string line, extra;
    real   first, second;
    int    file, count, line_number;

    if (!$value$plusargs("vasgate_stimulus=%s", stimulus_path))
      $fatal(1, "model_tb: no stimulus file, give +vasgate_stimulus=FILE");
    if (!$value$plusargs("vasgate_result=%s", result_path))
      $fatal(1, "model_tb: no result file, give +vasgate_result=FILE");
    if (!$value$plusargs("vasgate_vdda=%f", vdda))
      $fatal(1, "model_tb: no supply, give +vasgate_vdda=VOLTS");

    file = $fopen(stimulus_path, "r");
    if (file == 0)
      $fatal(1, "model_tb: cannot open %s", stimulus_path);
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      count = $sscanf(line, "%f %f %s", first, second, extra);
      if (count <= 0)
        continue;
      if (count != 2)
        $fatal(1, "model_tb: %s line %0d is not two currents: %s", stimulus_path, line_number, line);
      sense.push_back(first);
      refer.push_back(second);
    end
    $fclose(file);
    if (sense.size() == 0)
      $fatal(1, "model_tb: %s holds no conversion", stimulus_path);
  endtask

  initial begin
    read_stimulus();
    result = $fopen(result_path, "w");
    if (result == 0)
      $fatal(1, "model_tb: cannot write %s", result_path);

    fork
      begin
        #(20_000 + 8_000 * (sense.size() + 2));
        $fatal(1, "model_tb: no end after %0d conversions' time", sense.size() + 2);
      end
    join_none

    ids = sense[0];
    idr = refer[0];
    #100  rst_n = 1'b1;
    #500  req   = 1'b1;

    for (int k = 0; k < sense.size(); k++) begin
      @(negedge dut.sample);
      fork
        begin
          #1200;
          if (k + 1 < sense.size()) begin
            ids = sense[k + 1];
            idr = refer[k + 1];
          end
        end
        begin
          #2000;
          $fwrite(result, "%0d %.9e %.9e %.9e %0d %.6f\n",
                  k, sense[k], refer[k], vout, valid, $realtime * 1e-3);
        end
      join
    end

    $fclose(result);
    $finish;
  end

endmodule
