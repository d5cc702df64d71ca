// Port bundle around sar_logic for ngspice d_cosim under Verilator.
module sar_cosim (
    input  logic [3:0]  control,   // clk rst_n trim_mode comp
    output logic [12:0] status,    // sample conv_en_b data[9:0] valid
    output logic [16:0] drive_p,   // dac_p[16:0]
    output logic [16:0] drive_n    // dac_n[16:0]
);

  // The vlnggen shim tests output bits with an int shift, so a port wider than
  // 32 bits reads wrong bits. The outputs are split into three vectors for that reason.
  sar_logic logic_core (
      .clk       (control[3]),
      .rst_n     (control[2]),
      .trim_mode (control[1]),
      .comp      (control[0]),
      .sample    (status[12]),
      .conv_en_b (status[11]),
      .data      (status[10:1]),
      .valid     (status[0]),
      .dac_p     (drive_p),
      .dac_n     (drive_n)
  );

endmodule
