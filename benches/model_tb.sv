// Testbench that runs the converter model in trim mode, on DC inputs or on a tone.
`timescale 1ns / 1ps

module model_tb;

  localparam real PERIOD = 31.25;

  logic       clk = 1'b1;
  logic       rst_n = 1'b0;
  logic       trim_mode = 1'b0;
  logic       trim_sign = 1'b0;
  logic [4:0] trim_mag = 5'd0;
  logic [9:0] data;
  logic       valid;

  demitra dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  string mode;
  string file;
  integer code = 0;
  integer count = 0;
  integer taken = 0;
  integer limit = 0;
  integer bin = 1;
  real amplitude = 0.0;
  real phase = 0.0;
  real inputs[$];
  real frequency;

  // SETTINGS
  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: no +mode=trim|convert|tone");
    if ($value$plusargs("code=%d", code) && (code < -31 || code > 31))
      $fatal(1, "model_tb: code %0d out of -31..31", code);
    trim_sign = code > 0;
    trim_mag = code < 0 ? -code : code;
    if (mode == "trim") begin
      if (!$value$plusargs("decisions=%d", count) || count < 1) $fatal(1, "model_tb: no +decisions=N");
      trim_mode = 1'b1;
    end else if (mode == "convert") begin
      read_inputs();
      count = inputs.size();
    end else if (mode == "tone") begin
      if (!$value$plusargs("conversions=%d", count) || count < 2) $fatal(1, "model_tb: no +conversions=N");
      if (!$value$plusargs("bin=%d", bin) || bin < 1 || 2 * bin >= count) $fatal(1, "model_tb: no +bin=M below N/2");
      if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "model_tb: no +amplitude=VOLTS");
      if ($value$plusargs("phase=%f", phase) && (phase < -10.0 || phase > 10.0))
        $fatal(1, "model_tb: phase %f out of -10..10 radians", phase);
      frequency = bin / (count * 16.0 * PERIOD);   // cycles per ns
    end else begin
      $fatal(1, "model_tb: unknown mode '%s'", mode);
    end
    limit = 16 * count + 64;
    #(2.5 * PERIOD) rst_n = 1'b1;
  end

  // One differential input in volts a line
  task automatic read_inputs();
    integer fd;
    real value;
    string line;
    string rest;
    if (!$value$plusargs("inputs=%s", file)) $fatal(1, "model_tb: no +inputs=FILE");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "model_tb: cannot open %s", file);
    while ($fgets(line, fd) > 0) begin
      if ($sscanf(line, "%f %s", value, rest) != 1) $fatal(1, "model_tb: garbled input line '%s'", line);
      inputs.push_back(value);
    end
    $fclose(fd);
    if (inputs.size() == 0) $fatal(1, "model_tb: no inputs in %s", file);
  endtask

  // INPUT
  // Each DC input is applied as its conversion starts to track.
  integer applied = 0;

  always @(posedge dut.sample)
    if (mode == "convert" && rst_n) begin
      dut.analog.vin = inputs[applied < count ? applied : count - 1];
      applied++;
    end

  // The tone has the phase PHASE at the first conversion's fall of sample. It is updated
  // every 0.2 ns to its value in the middle of the step, so that the held input does not
  // lag, while the top plates track and for 40 ns after, past every sampling instant.
  localparam real STEP = 0.2;
  real first_fall;

  task automatic tone_step();
    dut.analog.vin = amplitude * $sin(6.283185307179586 * frequency * ($realtime + STEP / 2 - first_fall) + phase);
    #(STEP);
  endtask

  initial begin
    @(posedge rst_n);
    if (mode == "tone") begin
      @(posedge dut.sample);
      first_fall = $realtime + 5 * PERIOD;
      forever begin
        while (dut.sample) tone_step();
        repeat (200) tone_step();
        @(posedge dut.sample);
      end
    end
  end

  initial begin
    @(posedge rst_n);
    @(negedge dut.sample);
    if (mode == "tone" && ($realtime - first_fall > 0.001 || first_fall - $realtime > 0.001))
      $fatal(1, "model_tb: the first fall of sample came at %f ns, not %f ns", $realtime, first_fall);
  end

  // RESULTS
  always @(negedge clk)
    if (rst_n && valid) begin
      if (mode == "trim") $display("decision %0d", data[0]);
      else $display("code %0d", data);
      taken++;
      if (taken == count) $finish;
    end

  integer cycles = 0;
  always @(posedge clk) begin
    cycles++;
    if (cycles > limit) $fatal(1, "model_tb: %0d results after %0d cycles, %0d were asked for", taken, cycles, count);
  end

endmodule
