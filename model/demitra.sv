// Real-number model of the Demitra converter's analog core, and the macro around it.
`timescale 1ns / 1ps

module demitra_analog (
    input  logic        clk,
    input  logic        sample,
    input  logic        conv_en_b,
    output logic        comp,
    input  logic [16:0] dac_p,
    input  logic [16:0] dac_n,
    input  logic        trim_sign,
    input  logic [4:0]  trim_mag
);

  real vin = 0.0;   // differential input in volts, set by the testbench as <instance>.vin

  // PARAMETERS
  // Nominal tt figures, replaced by the lines "name value" of the file given as +params=FILE.
  real vdd_v = 1.8;
  real vref_v = 1.2;
  real vcm_v = 0.9;
  real r_source_ohm = 200.0;
  real ron0_ohm = 103.6;            // R_on at vcm
  real ron1_ohm_per_v = 9.0;
  real ron2_ohm_per_v2 = -3.7;
  real instant_level_v[0:4];        // single-ended input less vcm at each fitted instant
  real instant_p_ns[0:4];           // each side's switch opening after the fall of sample
  real instant_n_ns[0:4];
  real cap_p_ff[0:16];
  real cap_n_ff[0:16];
  real cp_p_ff = 30.5;
  real cp_n_ff = 30.5;
  real offset0_mv = 0.0;            // input offset at code 0; the trip point is its negative
  real step_up_mv[0:4];             // trip point rise of each bit with trim_sign = 1
  real step_down_mv[0:4];           // trip point fall of each bit with trim_sign = 0
  real noise_mv = 0.356;
  integer seed = 1;
  real t0_ns = 1.2;
  real tau_latch_ns = 0.15;
  real reset_ns = 0.3;              // clk rise to the comparator's reset, through the nor2

  // STATE
  real held_p = 0.9;                // top plates as sampled
  real held_n = 0.9;
  real stretch_ns[$];               // start of each stretch of the track
  real stretch_p[$];                // top plates at its start
  real stretch_n[$];
  real input_p[$];                  // the inputs that it tracks
  real input_n[$];
  bit settled = 1'b1;               // both top plates past their sampling instants
  real total_p_ff;                  // each side's whole top-plate capacitance
  real total_n_ff;
  real start_p[0:16];               // bottom-plate levels when sample fell
  real start_n[0:16];

  initial begin
    for (int i = 0; i < 16; i++) begin
      cap_p_ff[i] = 19.8 * (128 >> (i / 2));
      cap_n_ff[i] = cap_p_ff[i];
    end
    cap_p_ff[16] = 19.8;
    cap_n_ff[16] = 19.8;
    for (int k = 0; k < 5; k++) begin
      step_up_mv[k] = 1.2 * (1 << k);
      step_down_mv[k] = step_up_mv[k];
      instant_level_v[k] = 0.3 * (k - 2);
      instant_p_ns[k] = 0.0;
      instant_n_ns[k] = 0.0;
    end
    read_parameters();
    total_p_ff = cp_p_ff;
    total_n_ff = cp_n_ff;
    for (int i = 0; i < 17; i++) begin
      total_p_ff += cap_p_ff[i];
      total_n_ff += cap_n_ff[i];
      start_p[i] = (i % 2 == 0) ? vref_v : 0.0;
      start_n[i] = start_p[i];
    end
  end

  // PARAMETER FILE
  // An unknown name or a line without a number stops the run, so that a fit that printed
  // the wrong thing is never simulated with a default in its place.
  task automatic read_parameters();
    string file;
    string name;
    string line;
    string rest;
    real value;
    integer fd;
    integer found;
    bit known;
    if (!$value$plusargs("params=%s", file)) return;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "demitra_analog: cannot open the parameter file %s", file);
    while ($fgets(line, fd) > 0) begin
      if (line == "\n" || line.len() == 0) continue;
      found = $sscanf(line, "%s %f %s", name, value, rest);
      if (found != 2) $fatal(1, "demitra_analog: garbled parameter line '%s' in %s", line, file);
      known = 1'b1;
      if (name == "vdd_v") vdd_v = value;
      else if (name == "vref_v") vref_v = value;
      else if (name == "vcm_v") vcm_v = value;
      else if (name == "r_source_ohm") r_source_ohm = value;
      else if (name == "ron0_ohm") ron0_ohm = value;
      else if (name == "ron1_ohm_per_v") ron1_ohm_per_v = value;
      else if (name == "ron2_ohm_per_v2") ron2_ohm_per_v2 = value;
      else if (name == "cp_p_ff") cp_p_ff = value;
      else if (name == "cp_n_ff") cp_n_ff = value;
      else if (name == "offset0_mv") offset0_mv = value;
      else if (name == "noise_mv") noise_mv = value;
      else if (name == "seed") seed = $rtoi(value);
      else if (name == "t0_ns") t0_ns = value;
      else if (name == "tau_latch_ns") tau_latch_ns = value;
      else if (name == "reset_ns") reset_ns = value;
      else known = 1'b0;
      for (int i = 0; i < 17; i++) begin
        if (name == $sformatf("cap_p%0d_ff", i)) begin cap_p_ff[i] = value; known = 1'b1; end
        if (name == $sformatf("cap_n%0d_ff", i)) begin cap_n_ff[i] = value; known = 1'b1; end
      end
      for (int k = 0; k < 5; k++) begin
        if (name == $sformatf("step_up%0d_mv", k)) begin step_up_mv[k] = value; known = 1'b1; end
        if (name == $sformatf("step_down%0d_mv", k)) begin step_down_mv[k] = value; known = 1'b1; end
        if (name == $sformatf("instant_level%0d_v", k)) begin instant_level_v[k] = value; known = 1'b1; end
        if (name == $sformatf("instant_p%0d_ns", k)) begin instant_p_ns[k] = value; known = 1'b1; end
        if (name == $sformatf("instant_n%0d_ns", k)) begin instant_n_ns[k] = value; known = 1'b1; end
      end
      if (!known) $fatal(1, "demitra_analog: unknown parameter '%s' in %s", name, file);
    end
    $fclose(fd);
    for (int k = 0; k < 4; k++)
      if (instant_level_v[k + 1] <= instant_level_v[k])
        $fatal(1, "demitra_analog: the instants' levels in %s do not rise", file);
  endtask

  // SAMPLING
  // Each top plate follows its input through R_source + R_on(input) into the side's whole
  // capacitance, and keeps the value that it had at its own sampling instant, t_s(input)
  // after the fall of sample. The input holds between the testbench's updates, so each
  // stretch of the track is an exact exponential. The stretches are kept until sample rises
  // again, so that an instant before the fall can be read back.

  function automatic real ron_ohm(input real level);
    real x = level - vcm_v;
    return ron0_ohm + ron1_ohm_per_v * x + ron2_ohm_per_v2 * x * x;
  endfunction

  // One side's t_s through its five fitted points, straight beyond the outer ones
  function automatic real sampling_instant_ns(input bit positive, input real level);
    real x = level - vcm_v;
    real low;
    real high;
    int k = 0;
    while (k < 3 && x > instant_level_v[k + 1]) k++;
    low = positive ? instant_p_ns[k] : instant_n_ns[k];
    high = positive ? instant_p_ns[k + 1] : instant_n_ns[k + 1];
    return low + (high - low) * (x - instant_level_v[k]) / (instant_level_v[k + 1] - instant_level_v[k]);
  endfunction

  function automatic real plate_at(input bit positive, input real time_ns);
    int k = stretch_ns.size() - 1;
    real level;
    real tau;
    while (k > 0 && stretch_ns[k] > time_ns) k--;
    if (stretch_ns[k] > time_ns) $fatal(1, "demitra_analog: a sampling instant before the track began");
    level = positive ? input_p[k] : input_n[k];
    tau = (r_source_ohm + ron_ohm(level)) * (positive ? total_p_ff : total_n_ff) * 1e-6;   // ns
    return level + ((positive ? stretch_p[k] : stretch_n[k]) - level) * $exp(-(time_ns - stretch_ns[k]) / tau);
  endfunction

  // Closes the stretch now running and starts one on the present input.
  task automatic track();
    if (stretch_ns.size() > 0) begin
      held_p = plate_at(1'b1, $realtime);
      held_n = plate_at(1'b0, $realtime);
    end
    stretch_ns.push_back($realtime);
    stretch_p.push_back(held_p);
    stretch_n.push_back(held_n);
    input_p.push_back(vcm_v + vin / 2.0);
    input_n.push_back(vcm_v - vin / 2.0);
  endtask

  real opening_p;
  real opening_n;
  real latest;

  // A decision before a side's sampling instant sees that side's plate still tracking.
  task automatic settle_now();
    track();
    if (!sample && opening_p <= $realtime) held_p = plate_at(1'b1, opening_p);
    if (!sample && opening_n <= $realtime) held_n = plate_at(1'b0, opening_n);
  endtask

  // The DAC's first step must find both plates sampled, since the model shifts only the
  // held values.
  always @(dac_p or dac_n)
    if (!sample && !settled) $fatal(1, "demitra_analog: the DAC moved before the top plates were sampled");

  always begin
    @(posedge sample);
    stretch_ns.delete();
    stretch_p.delete();
    stretch_n.delete();
    input_p.delete();
    input_n.delete();
    track();
    while (sample) begin
      @(vin or negedge sample);
      track();
    end
    for (int i = 0; i < 17; i++) begin
      start_p[i] = dac_p[i] ? 0.0 : vref_v;
      start_n[i] = dac_n[i] ? 0.0 : vref_v;
    end

    // The input goes on moving until the later of the two instants. A wait below the 1 ps
    // time step would not advance, so the last fraction of a step is read off the stretch.
    settled = 1'b0;
    opening_p = $realtime + sampling_instant_ns(1'b1, input_p[$]);
    opening_n = $realtime + sampling_instant_ns(1'b0, input_n[$]);
    latest = opening_p > opening_n ? opening_p : opening_n;
    while (latest - $realtime >= 0.001) begin
      fork
        @(vin);
        #(latest - $realtime);
      join_any
      disable fork;
      track();
    end
    held_p = plate_at(1'b1, opening_p);
    held_n = plate_at(1'b0, opening_n);
    settled = 1'b1;
  end

  // DAC
  // In hold each bottom-plate step moves the top plate by its group's share of the whole
  // side, Cp included.
  function automatic real top_plate(input bit positive);
    real shift = 0.0;
    if (sample) return positive ? held_p : held_n;
    for (int i = 0; i < 17; i++) begin
      if (positive) shift += cap_p_ff[i] * ((dac_p[i] ? 0.0 : vref_v) - start_p[i]);
      else          shift += cap_n_ff[i] * ((dac_n[i] ? 0.0 : vref_v) - start_n[i]);
    end
    return (positive ? held_p : held_n) + shift / (positive ? total_p_ff : total_n_ff);
  endfunction

  // COMPARATOR
  function automatic real offset_mv();
    real offset = offset0_mv;
    for (int k = 0; k < 5; k++)
      if (trim_mag[k]) offset -= trim_sign ? step_up_mv[k] : -step_down_mv[k];
    return offset;
  endfunction

  function automatic real gaussian();
    real u1 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    real u2 = ($random(seed) & 32'h7fffffff) / 2147483648.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  initial comp = 1'b0;
  integer evaluation = 0;           // counts issues and resets, so a reset cancels a late decision
  real overdrive_v;
  real decide_ns;
  bit decision;

  // The SR latch keeps the old decision until the new one lands. A decision slower than
  // the half cycle lands after the logic has taken comp. One still unresolved when the
  // comparator resets is lost, and comp keeps its old value.
  always @(negedge clk) begin
    if (conv_en_b === 1'b0) begin
      if (sample || !settled) settle_now();
      overdrive_v = top_plate(1'b1) - top_plate(1'b0) + offset_mv() * 1e-3;
      if (noise_mv > 0.0) overdrive_v += noise_mv * 1e-3 * gaussian();
      decision = overdrive_v > 0.0;
      evaluation++;
      if (overdrive_v != 0.0) begin
        decide_ns = t0_ns + tau_latch_ns * $ln(vdd_v / (overdrive_v > 0.0 ? overdrive_v : -overdrive_v));
        if (decide_ns < t0_ns) decide_ns = t0_ns;
        land(evaluation, decision, decide_ns);
      end
    end
  end

  always @(posedge clk) begin
    #(reset_ns);
    evaluation++;
  end

  task automatic land(input integer issued, input bit value, input real delay_ns);
    fork
      begin
        #(delay_ns);
        if (evaluation == issued) comp = value;
      end
    join_none
  endtask

endmodule

module demitra (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_mode,
    input  logic       trim_sign,
    input  logic [4:0] trim_mag,
    output logic [9:0] data,
    output logic       valid
);

  logic        sample;
  logic        conv_en_b;
  logic        comp;
  logic [16:0] dac_p;
  logic [16:0] dac_n;

  demitra_analog analog (.*);
  sar_logic control (.*);

endmodule
