// Self-checking testbench of sar_logic against a behavioural DAC and comparator.
`timescale 1ns / 1ps

module sar_logic_tb;

  localparam real HALF_PERIOD = 15.625;
  localparam logic [16:0] DAC_START = ~17'h15555;   // driver inputs of the starting state

  logic        clk = 1'b0;
  logic        rst_n;
  logic        trim_mode = 1'b0;
  logic        comp = 1'b0;
  logic        sample;
  logic        conv_en_b;
  logic [16:0] dac_p;
  logic [16:0] dac_n;
  logic [9:0]  data;
  logic        valid;

  real    input_lsb = 0.0;   // differential input in LSB
  int     failures = 0;
  int     checks = 0;
  bit     watch_x = 1'b0;
  integer seed = 7;

  sar_logic dut (.*);

  always #(HALF_PERIOD) clk = ~clk;

  // COMPARATOR MODEL
  // Plate states are the complements of the driver inputs. The starting state
  // is the same on both sides, so only the difference of the plates counts.
  function automatic real top_difference();
    real difference = input_lsb;
    for (int i = 0; i < 17; i++) begin
      int weight = (i == 16) ? 1 : (128 >> (i / 2));
      difference += weight * ((dac_n[i] ? 1 : 0) - (dac_p[i] ? 1 : 0));
    end
    return difference;
  endfunction

  // The SR latch holds the decision while the comparator is in reset
  always @(negedge clk)
    if (rst_n === 1'b1 && conv_en_b === 1'b0) comp <= top_difference() > 0.0;

  // UNKNOWN OUTPUTS
  always @(clk or rst_n)
    if (watch_x && (^{sample, conv_en_b, dac_p, dac_n, data, valid}) === 1'bx) begin
      failures++;
      $display("FAIL %0t unknown output %b %b %h %h %h %b", $time, sample, conv_en_b, dac_p, dac_n, data, valid);
    end

  // HELPERS
  task automatic expect_equal(input string what, input logic [31:0] got, input logic [31:0] want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %0t %s = %0h, expected %0h", $time, what, got, want);
    end
  endtask

  task automatic expect_reset_state(input string where);
    expect_equal({where, " sample"}, sample, 0);
    expect_equal({where, " conv_en_b"}, conv_en_b, 1);
    expect_equal({where, " dac_p"}, dac_p, DAC_START);
    expect_equal({where, " dac_n"}, dac_n, DAC_START);
    expect_equal({where, " data"}, data, 0);
    expect_equal({where, " valid"}, valid, 0);
  endtask

  task automatic next_cycle();
    @(posedge clk);
    #2;
  endtask

  // Runs the 16 cycles of one conversion, starting at the next rising edge
  task automatic convert(input real level, input int expected);
    input_lsb = level;
    for (int n = 0; n < 16; n++) begin
      next_cycle();
      expect_equal($sformatf("cycle %0d sample", n), sample, n <= 4);
      expect_equal($sformatf("cycle %0d conv_en_b", n), conv_en_b, n < 5 || n > 14);
      expect_equal($sformatf("cycle %0d valid", n), valid, n == 15);
      if (n <= 5 || n == 15) begin
        expect_equal($sformatf("cycle %0d dac_p", n), dac_p, DAC_START);
        expect_equal($sformatf("cycle %0d dac_n", n), dac_n, DAC_START);
      end
      if (n == 15)
        expect_equal($sformatf("code at %0.2f LSB", level), data, expected);
    end
  endtask

  // Runs trim frames from frame cycle 0 and checks every cycle
  task automatic trim_frames(input int frames, input bit first_after_entry);
    int lows = 0;
    int last_low = -1;
    for (int cycle = 0; cycle < 16 * frames; cycle++) begin
      int f = cycle % 16;
      input_lsb = ($random(seed) & 1) ? 0.5 : -0.5;
      next_cycle();
      expect_equal($sformatf("trim cycle %0d sample", f), sample, f != 0);
      expect_equal($sformatf("trim cycle %0d conv_en_b", f), conv_en_b, f < 2);
      expect_equal($sformatf("trim cycle %0d dac_p", f), dac_p, DAC_START);
      expect_equal($sformatf("trim cycle %0d dac_n", f), dac_n, DAC_START);
      expect_equal($sformatf("trim cycle %0d valid", f), valid,
                   f >= 3 || (f == 0 && !(first_after_entry && cycle == 0)));
      if (valid) expect_equal($sformatf("trim cycle %0d data", f), data, {9'd0, comp});
      if (!sample) begin
        if (last_low >= 0) expect_equal("trim sample spacing", cycle - last_low, 16);
        last_low = cycle;
        lows++;
      end
    end
    expect_equal("trim sample lows", lows, frames);
  endtask

  // Changes a static input half a cycle ahead of the edge that registers it
  task automatic set_trim(input bit level);
    @(negedge clk);
    trim_mode = level;
  endtask

  // SEQUENCES
  initial begin
    rst_n = 1'b0;
    #1;
    watch_x = 1'b1;
    expect_reset_state("power-up");

    // Reset held across edges
    repeat (2) next_cycle();
    expect_reset_state("held reset");
    @(negedge clk);
    rst_n = 1'b1;

    // Worked conversions and extremes
    convert(460.8, 972);
    convert(-460.8, 51);
    convert(0.1, 512);
    convert(-0.1, 511);
    convert(700.0, 1023);
    convert(-700.0, 0);

    // Every code centre
    for (int code = 0; code < 1024; code++)
      convert(code - 511.5, code);

    // Trim mode entered in the middle of a conversion
    input_lsb = 100.0;
    repeat (8) next_cycle();
    set_trim(1'b1);
    trim_frames(4, 1'b1);

    // Leaving trim mode in the middle of a frame
    repeat (9) next_cycle();
    set_trim(1'b0);
    convert(255.5, 767);
    convert(-51.5, 460);

    // Asynchronous reset between edges
    repeat (10) next_cycle();
    #5 rst_n = 1'b0;
    #1 expect_reset_state("async reset");
    repeat (2) next_cycle();
    expect_reset_state("async reset held");

    // Trim mode high out of reset
    trim_mode = 1'b1;
    next_cycle();
    expect_reset_state("reset with trim_mode");
    @(negedge clk);
    rst_n = 1'b1;
    trim_frames(2, 1'b1);
    set_trim(1'b0);
    convert(-255.5, 256);

    $display("logic bench: %0d checks, %0d failures", checks, failures);
    if (failures == 0 && checks > 0) $display("logic bench pass");
    else $fatal(1, "logic bench fail");
    $finish;
  end

endmodule
