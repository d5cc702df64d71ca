// Reset test of sar_logic: no output may be unknown once reset is asserted.
`timescale 1ns / 1ps

module sar_reset_tb;

  localparam real HALF_PERIOD = 15.625;
  localparam logic [16:0] DAC_START = ~17'h15555;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        trim_mode = 1'bx;
  logic        comp = 1'bx;
  logic        sample;
  logic        conv_en_b;
  logic [16:0] dac_p;
  logic [16:0] dac_n;
  logic [9:0]  data;
  logic        valid;

  int     checks = 0;
  int     unknowns = 0;
  int     wrong = 0;
  int     states = 0;
  bit     watch = 1'b0;
  bit     reached [2][16];   // trim_active, count at each reset
  bit     reached_change [2];
  bit     reached_recharge [16];   // count at each reset in the recharge frame
  integer seed = 11;

  sar_logic dut (.*);

  always #(HALF_PERIOD) clk = ~clk;

  // COMPARATOR AND SR LATCH
  // comp stays unknown from power-up and from each reset until the comparator has
  // fired, so an output that follows comp before the first decision shows up as x.
  always @(negedge clk)
    if (rst_n === 1'b1 && conv_en_b === 1'b0) comp <= $urandom(seed) & 1;

  // CHECKS
  task automatic look(input string where);
    int count;
    count = $countbits({sample, conv_en_b, dac_p, dac_n, data, valid}, 1'bx, 1'bz);
    checks++;
    if (count > 0) begin
      unknowns += count;
      $display("UNKNOWN %0t %s: %0d bits, sample %b conv_en_b %b dac_p %b dac_n %b data %b valid %b",
               $time, where, count, sample, conv_en_b, dac_p, dac_n, data, valid);
    end
  endtask

  task automatic expect_reset_values(input string where);
    look(where);
    checks++;
    if ({sample, conv_en_b, dac_p, dac_n, data, valid} !== {1'b0, 1'b1, DAC_START, DAC_START, 10'd0, 1'b0}) begin
      wrong++;
      $display("WRONG %0t %s: sample %b conv_en_b %b dac_p %h dac_n %h data %h valid %b",
               $time, where, sample, conv_en_b, dac_p, dac_n, data, valid);
    end
  endtask

  // Every half cycle while watched, after the outputs have settled
  always @(clk) begin
    #2;
    if (watch) look("running");
  end

  // SEQUENCE HELPERS
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic set_mode(input logic level);
    @(negedge clk);
    trim_mode = level;
  endtask

  // Asserts reset 3 ns into the present cycle's high or low phase, holds it over
  // two rising edges with trim_mode and comp unknown, releases it in the given
  // mode and watches two frames.
  task automatic reset_here(input string where, input bit on_low_phase, input logic mode_after);
    if (on_low_phase) @(negedge clk);
    #3;
    reached[dut.trim_active][dut.count] = 1'b1;
    if (dut.recharging) reached_recharge[dut.count] = 1'b1;
    if (dut.mode_change) reached_change[dut.trim_active] = 1'b1;
    rst_n = 1'b0;
    states++;
    #1 expect_reset_values({where, ", asserted"});
    trim_mode = 1'bx;
    comp = 1'bx;
    cycles(2);
    #2 expect_reset_values({where, ", held"});
    @(negedge clk);
    trim_mode = mode_after;
    #3 rst_n = 1'b1;
    #1 expect_reset_values({where, ", released"});
    cycles(32);
  endtask

  // Leaves the logic just out of reset in conversion mode, half a cycle before
  // the edge that starts cycle 0
  task automatic restart();
    @(posedge clk);
    #3 rst_n = 1'b0;
    @(negedge clk);
    trim_mode = 1'b0;
    #3 rst_n = 1'b1;
  endtask

  // From restart, to the rising edge that starts the given cycle
  task automatic to_conversion_cycle(input int lap, input int cycle);
    cycles(16 * lap + cycle + 1);
  endtask

  // From restart, three cycles of tracking, then trim mode up to the rising edge
  // that starts the given cycle of the given frame
  task automatic to_trim_cycle(input int frame, input int cycle);
    cycles(3);
    set_mode(1'b1);
    cycles(16 * frame + cycle + 1);
  endtask

  // From restart, a frame of trim mode, then to the rising edge that starts the given
  // cycle of the recharge frame, which begins at count 5
  task automatic to_recharge_cycle(input int cycle);
    to_trim_cycle(1, 6);
    set_mode(1'b0);
    cycles(cycle - 4);
  endtask

  // SEQUENCES
  initial begin
    // Power-up with every input unknown
    // rst_n leaves x in an assignment of its own, because a declaration's initial
    // value makes no event and the flip-flops would wait for a clock edge.
    #0.5 rst_n = 1'b0;
    #1 expect_reset_values("power-up");
    cycles(2);
    #2 expect_reset_values("power-up, held");
    @(negedge clk);
    trim_mode = 1'b0;
    #3 rst_n = 1'b1;
    watch = 1'b1;

    // Every conversion cycle, first and second conversion, both clock phases
    for (int lap = 0; lap < 2; lap++)
      for (int cycle = 0; cycle < 16; cycle++)
        for (int phase = 0; phase < 2; phase++) begin
          restart();
          to_conversion_cycle(lap, cycle);
          reset_here($sformatf("conversion %0d cycle %0d phase %0d", lap, cycle, phase), phase, 1'b0);
        end

    // Every trim cycle, first frame after entry and a later one, recharge cycle included
    for (int frame = 0; frame < 2; frame++)
      for (int cycle = 0; cycle < 16; cycle++)
        for (int phase = 0; phase < 2; phase++) begin
          restart();
          to_trim_cycle(frame, cycle);
          reset_here($sformatf("trim frame %0d cycle %0d phase %0d", frame, cycle, phase), phase, phase[0]);
        end

    // Every cycle of the recharge frame after trim mode, released into either mode
    for (int cycle = 5; cycle < 16; cycle++)
      for (int phase = 0; phase < 2; phase++) begin
        restart();
        to_recharge_cycle(cycle);
        reset_here($sformatf("recharge cycle %0d phase %0d", cycle, phase), phase, phase[0]);
      end

    // Mode change pending at the next edge, both ways
    restart();
    cycles(7);
    set_mode(1'b1);
    reset_here("entering trim mode", 1'b0, 1'b1);
    cycles(4);
    set_mode(1'b0);
    reset_here("leaving trim mode", 1'b0, 1'b0);

    // A reset pulse that no clock edge sees
    cycles(9);
    #4 rst_n = 1'b0;
    states++;
    #1 expect_reset_values("short pulse, asserted");
    #4 rst_n = 1'b1;
    #1 expect_reset_values("short pulse, released");
    cycles(40);

    watch = 1'b0;
    foreach (reached[mode, count])
      if (!reached[mode][count]) $fatal(1, "reset test never reset in count %0d of mode %0d", count, mode);
    // Count 15 of the recharge frame is the conversion's own count 15
    for (int count = 5; count < 15; count++)
      if (!reached_recharge[count]) $fatal(1, "reset test never reset in count %0d of the recharge frame", count);
    foreach (reached_change[mode])
      if (!reached_change[mode]) $fatal(1, "reset test never reset with a mode change pending from mode %0d", mode);
    $display("reset test: %0d states, %0d checks, %0d unknown bits, %0d wrong values",
             states, checks, unknowns, wrong);
    $finish;
  end

endmodule
