// Successive-approximation control and trim sequencer of the Demitra converter.
module sar_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        trim_mode,
    input  logic        comp,
    output logic        sample,
    output logic        conv_en_b,
    output logic [16:0] dac_p,
    output logic [16:0] dac_n,
    output logic [9:0]  data,
    output logic        valid
);

  // A halves and the single unit at vref, B halves at vss
  localparam logic [16:0] PLATE_START = 17'h15555;

  localparam logic [3:0] TRACK_LAST = 4'd4;
  localparam logic [3:0] DECIDE_FIRST = 4'd5;
  localparam logic [3:0] DECIDE_LAST = 4'd14;
  localparam logic [3:0] SWITCH_LAST = 4'd13;
  localparam logic [3:0] FRAME_FIRE = 4'd2;

  logic        trim_active;
  logic [3:0]  count;
  logic [9:1]  result;
  logic [16:0] plate_p;   // 1 = bottom plate at vref
  logic [16:0] plate_n;

  logic        mode_change;
  logic        recharging;
  logic [3:0]  count_next;
  logic        deciding;
  logic        firing;
  logic        capture;
  logic [3:0]  step;
  logic [2:0]  group;

  // NEXT CYCLE
  // trim_mode feeds several flip-flops without a synchroniser, so it must meet
  // setup and hold at the rising edge like any other synchronous input.
  assign mode_change = trim_mode != trim_active;
  assign count_next  = !mode_change ? count + 4'd1 : trim_mode ? 4'd0 : DECIDE_FIRST;

  // Leaving trim mode starts the count at the first decision with the comparator held in
  // reset, so that the boost capacitor recharges for a conversion's whole hold before the
  // first track. Trim mode lowers sample for one cycle a frame only.
  // conv_en_b high in a deciding count marks that recharge frame. A flip-flop of its own
  // made the clock tree's dummy loads put the logic over its power goal.
  assign recharging = !trim_active && conv_en_b && count >= DECIDE_FIRST && count <= DECIDE_LAST;

  // A decision in flight is dropped when the mode changes at its capture edge.
  assign deciding = !trim_active && !conv_en_b && count >= DECIDE_FIRST && count <= DECIDE_LAST;
  assign firing   = trim_active && count >= FRAME_FIRE;
  assign capture  = !mode_change && (deciding || firing);
  assign step     = count - DECIDE_FIRST;
  assign group    = step[2:0];

  // SEQUENCER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim_active <= 1'b0;
      count       <= 4'd15;   // first edge after reset starts cycle 0
      sample      <= 1'b0;
      conv_en_b   <= 1'b1;
    end else begin
      trim_active <= trim_mode;
      count       <= count_next;
      if (trim_mode) begin
        sample    <= count_next != 4'd0;
        conv_en_b <= count_next < FRAME_FIRE;
      end else begin
        sample    <= count_next <= TRACK_LAST;
        conv_en_b <= mode_change || recharging || count_next < DECIDE_FIRST || count_next > DECIDE_LAST;
      end
    end
  end

  // DAC PLATES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      plate_p <= PLATE_START;
      plate_n <= PLATE_START;
    end else if (trim_mode || mode_change || count_next == 4'd15) begin
      plate_p <= PLATE_START;
      plate_n <= PLATE_START;
    end else if (capture && count <= SWITCH_LAST) begin
      if (step == 4'd8) begin
        if (comp) plate_p[16] <= 1'b0;
        else      plate_n[16] <= 1'b0;
      end else if (comp) begin
        plate_p[2*group]   <= 1'b0;
        plate_n[2*group+1] <= 1'b1;
      end else begin
        plate_n[2*group]   <= 1'b0;
        plate_p[2*group+1] <= 1'b1;
      end
    end
  end

  // Every bottom plate is driven through an inverter
  assign dac_p = ~plate_p;
  assign dac_n = ~plate_n;

  // DECISIONS AND RESULT
  // In trim mode a decision made in cycle n is shown on data[0] in cycle n+1,
  // so valid also rises in cycle 0 of a frame that follows a full frame.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      result <= 9'd0;
      data   <= 10'd0;
      valid  <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (capture && trim_active) begin
        data  <= {9'd0, comp};
        valid <= 1'b1;
      end else if (capture) begin
        if (count == DECIDE_LAST) begin
          data  <= {result, comp};
          valid <= 1'b1;
        end else begin
          result[4'd9 - step] <= comp;
        end
      end
    end
  end

endmodule
