// Self-checking testbench of sar_logic against the real-number analog model.
`timescale 1ns / 1ps

`ifndef MODEL_INPUT
`define MODEL_INPUT analog.vin
`endif

module demitra_logic_tb;

  localparam real HALF_PERIOD = 15.625;
  localparam real LSB = 2.4 / 1024;
  localparam logic [16:0] PLATE_START = 17'h15555;   // A halves and the single unit at vref

  logic        clk = 1'b0;
  logic        rst_n;
  logic        trim_mode = 1'b0;
  logic        trim_sign = 1'b1;
  logic [4:0]  trim_mag = 5'd0;
  logic        comp;
  logic        sample;
  logic        conv_en_b;
  logic [16:0] dac_p;
  logic [16:0] dac_n;
  logic [9:0]  data;
  logic        valid;

  int   checks = 0;
  int   failures = 0;
  int   conversions = 0;
  int   trim_decisions = 0;
  logic [9:0] shown = 10'd0;   // what data must hold between updates

  sar_logic logic_core (.*);

  demitra_analog analog (
      .clk, .sample, .conv_en_b, .comp, .dac_p, .dac_n, .trim_sign, .trim_mag
  );

  always #(HALF_PERIOD) clk = ~clk;

  // HELPERS
  task automatic expect_equal(input string what, input logic [31:0] got, input logic [31:0] want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %0t %s = %0h, expected %0h", $time, what, got, want);
    end
  endtask

  task automatic set_input(input real lsb);
    `MODEL_INPUT = lsb * LSB;
  endtask

  task automatic next_cycle();
    @(posedge clk);
    #2;
  endtask

  task automatic set_mode(input logic level);
    @(negedge clk);
    trim_mode = level;
  endtask

  // IDEAL TRANSFER
  // Code k covers inputs from k - 512 to k - 511 LSB, clipped to the codes
  function automatic int ideal_code(input real lsb);
    real code = $floor(lsb) + 512.0;
    return code < 0.0 ? 0 : code > 1023.0 ? 1023 : int'(code);
  endfunction

  // Plates after the first `taken` decisions of a code, MSB first. A decision of 1
  // (topp above topn) takes the P array's A half to vss and the N array's B half to
  // vref, a 0 the mirror, and the ninth moves the single unit of one side only.
  function automatic logic [33:0] plates_after(input logic [9:0] code, input int taken);
    logic [16:0] p = PLATE_START;
    logic [16:0] n = PLATE_START;
    for (int s = 0; s < taken && s < 9; s++) begin
      logic high = code[9 - s];
      if (s == 8) begin
        if (high) p[16] = 1'b0;
        else n[16] = 1'b0;
      end else if (high) begin
        p[2 * s] = 1'b0;
        n[2 * s + 1] = 1'b1;
      end else begin
        n[2 * s] = 1'b0;
        p[2 * s + 1] = 1'b1;
      end
    end
    return {p, n};
  endfunction

  task automatic expect_plates(input string where, input logic [9:0] code, input int taken);
    logic [33:0] plates = plates_after(code, taken);
    logic [16:0] drive_p = ~plates[33:17];   // every bottom plate is driven through an inverter
    logic [16:0] drive_n = ~plates[16:0];
    expect_equal({where, " dac_p"}, dac_p, drive_p);
    expect_equal({where, " dac_n"}, dac_n, drive_n);
  endtask

  task automatic expect_reset_state(input string where);
    expect_equal({where, " sample"}, sample, 0);
    expect_equal({where, " conv_en_b"}, conv_en_b, 1);
    expect_plates(where, 10'd0, 0);
    expect_equal({where, " data"}, data, 0);
    expect_equal({where, " valid"}, valid, 0);
    shown = 10'd0;
  endtask

  // CONVERSION
  // Cycles 0 to `last` of a conversion from the next rising edge, every output every cycle
  task automatic convert(input real lsb, input int last = 15);
    int expected = ideal_code(lsb);
    string where;
    set_input(lsb);
    for (int n = 0; n <= last; n++) begin
      next_cycle();
      where = $sformatf("input %0.1f cycle %0d", lsb, n);
      expect_equal({where, " sample"}, sample, n <= 4);
      expect_equal({where, " conv_en_b"}, conv_en_b, n < 5 || n > 14);
      expect_equal({where, " valid"}, valid, n == 15);
      expect_plates(where, expected, n < 15 && n > 5 ? n - 5 : 0);
      if (n == 15) shown = expected;
      expect_equal({where, " data"}, data, shown);
    end
    if (last == 15) conversions++;
  endtask

  // TRIM MODE
  int   frame_cycle;   // where the logic must be in its trim frame
  logic decided;       // the comparator's decision in the cycle before, x for none
  int   code = 0;      // signed trim code

  task automatic set_code(input int value);
    code = value;
    trim_sign = value >= 0;
    trim_mag = value < 0 ? -value : value;
  endtask

  // The trip point rises with the signed code, so with no input a positive code
  // decides low and a negative one high. Inputs in the bench are far beyond the
  // trip point of any code that they meet.
  function automatic logic decision(input real lsb);
    return lsb == 0.0 ? code < 0 : lsb > 0.0;
  endfunction

  // One trim cycle from the next rising edge. The input and any `early` code are
  // set in its high phase, and a `late` code 10 ns into its low phase, after the
  // comparator has decided.
  localparam int KEEP = 99;

  task automatic trim_cycle(input real lsb, input int early = KEEP, input int late = KEEP);
    string where = $sformatf("trim cycle %0d", frame_cycle);
    next_cycle();
    expect_equal({where, " sample"}, sample, frame_cycle != 0);
    expect_equal({where, " conv_en_b"}, conv_en_b, frame_cycle < 2);
    expect_plates(where, 10'd0, 0);
    expect_equal({where, " valid"}, valid, decided !== 1'bx);
    if (decided !== 1'bx) begin
      shown = {9'd0, decided};
      trim_decisions++;
    end
    expect_equal({where, " data"}, data, shown);
    set_input(lsb);
    if (early != KEEP) set_code(early);
    decided = frame_cycle >= 2 ? decision(lsb) : 1'bx;
    if (late != KEEP) begin
      @(negedge clk);
      #10 set_code(late);
    end
    frame_cycle = (frame_cycle + 1) % 16;
  endtask

  // Enters trim mode at the next falling edge, so the next rising edge starts frame cycle 0
  task automatic enter_trim();
    set_mode(1'b1);
    frame_cycle = 0;
    decided = 1'bx;
  endtask

  // Leaves trim mode at the next falling edge. The next rising edge starts the recharge
  // frame, cycles 5 to 15 of a conversion with the switch open and no decision, and the
  // conversion of `lsb` follows it.
  task automatic leave_trim(input real lsb);
    string where;
    set_mode(1'b0);
    for (int n = 5; n <= 15; n++) begin
      next_cycle();
      where = $sformatf("recharge cycle %0d", n);
      expect_equal({where, " sample"}, sample, 0);
      expect_equal({where, " conv_en_b"}, conv_en_b, 1);
      expect_equal({where, " valid"}, valid, 0);
      expect_plates(where, 10'd0, 0);
      expect_equal({where, " data"}, data, shown);
    end
    convert(lsb);
  endtask

  // EXIT FROM TRIM MODE
  // Timed apart from the reference above: from the edge that first sees trim_mode low, the
  // first valid comes 26 cycles later (the 11 of the recharge frame and a conversion), and
  // sample stays low through the recharge frame.
  localparam int RECHARGE_CYCLES = 11;
  localparam int FIRST_VALID = RECHARGE_CYCLES + 15;

  logic trim_seen = 1'b0;   // trim_mode at the edge before
  int   since_exit = -1;
  int   exits = 0;

  always @(posedge clk) begin
    #1;
    if (rst_n !== 1'b1) begin
      trim_seen = 1'b0;
      since_exit = -1;
    end else begin
      if (trim_seen && !trim_mode) since_exit = 0;
      else if (trim_mode) since_exit = -1;
      else if (since_exit >= 0) since_exit++;
      trim_seen = trim_mode;
      if (since_exit >= 0 && since_exit < RECHARGE_CYCLES)
        expect_equal($sformatf("cycle %0d after trim mode, sample", since_exit), sample, 0);
      if (since_exit >= 0 && valid) begin
        expect_equal("cycles from trim mode to the first valid", since_exit, FIRST_VALID);
        exits++;
        since_exit = -1;
      end
    end
  end

  // Cycles with an input that changes sign at random
  integer seed = 5;

  task automatic trim_cycles(input int count);
    for (int cycle = 0; cycle < count; cycle++)
      trim_cycle($urandom(seed) % 2 ? 40.5 : -40.5);
  endtask

  // RESET
  // Asserts reset between edges and holds it over two of them
  task automatic reset_between_edges(input string where);
    @(posedge clk);
    #5 rst_n = 1'b0;
    #1 expect_reset_state({where, ", asserted"});
    repeat (2) next_cycle();
    expect_reset_state({where, ", held"});
  endtask

  task automatic release_reset(input logic mode);
    @(negedge clk);
    trim_mode = mode;
    rst_n = 1'b1;
  endtask

  // SEQUENCES
  initial begin
    // rst_n leaves x in an assignment of its own, so that the reset makes an event
    #0.5 rst_n = 1'b0;
    set_input(0.0);
    #1 expect_reset_state("power-up");
    repeat (2) next_cycle();
    expect_reset_state("held reset");
    release_reset(1'b0);

    // Worked conversions and both ends
    convert(460.5);
    convert(-460.5);
    convert(255.5);
    convert(-255.5);
    convert(51.5);
    convert(-51.5);
    convert(0.5);
    convert(-0.5);
    convert(600.0);
    convert(-600.0);

    // Every code centre
    for (int k = 0; k < 1024; k++)
      convert(k - 511.5);

    // Trim mode entered in cycle 7 of a conversion, three whole frames
    convert(100.5, 7);
    enter_trim();
    trim_cycles(48);

    // Trim code changes with a decision in flight. Set in the high phase, the new
    // code decides in that cycle while data[0] still shows the old code's decision.
    // Set after the comparator has decided, it decides from the next cycle on.
    trim_cycle(0.0, 7);
    repeat (2) trim_cycle(0.0);
    trim_cycle(0.0, -7);
    repeat (2) trim_cycle(0.0);
    trim_cycle(0.0, KEEP, 7);
    repeat (2) trim_cycle(0.0);
    trim_cycle(0.0, KEEP, -1);
    repeat (2) trim_cycle(0.0);
    trim_cycle(0.0, 31);
    trim_cycle(0.0, -31);
    trim_cycle(0.0, 1, -16);
    trim_cycle(0.0, 16);
    trim_cycle(-40.5, 0);

    // Across the recharge cycle into the next frame, then trim mode left in the
    // low phase of a deciding cycle. Its decision differs from the one shown, so
    // data and valid both tell whether it was dropped.
    while (frame_cycle != 14) trim_cycle(-40.5);
    trim_cycles(12);
    trim_cycle(-40.5);
    trim_cycle(40.5);
    leave_trim(255.5);
    convert(-51.5);

    // Asynchronous reset in the middle of a conversion
    convert(-200.5, 9);
    reset_between_edges("reset in a conversion");
    release_reset(1'b0);
    convert(-255.5);

    // Asynchronous reset in trim mode, and trim mode high out of reset
    enter_trim();
    trim_cycles(20);
    reset_between_edges("reset in trim mode");
    release_reset(1'b1);
    frame_cycle = 0;
    decided = 1'bx;
    trim_cycles(34);
    leave_trim(460.5);

    // Every exit from trim mode above was timed
    expect_equal("exits from trim mode timed", exits, 2);

    $display("logic bench: %0d conversions, %0d trim decisions, %0d checks, %0d failures",
             conversions, trim_decisions, checks, failures);
    $finish;
  end

endmodule
