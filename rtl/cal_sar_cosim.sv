// Calibration logic for ngspice co-simulation
`timescale 1ns / 1ps

// d_cosim maps one input and one output vector, highest bit first.
module cal_sar_cosim (
    input  logic [2:0] pins_in,
    output logic [7:0] pins_out
);

  cal_sar sar (
      .clk  (pins_in[2]),
      .rstn (pins_in[1]),
      .cmp  (pins_in[0]),
      .code (pins_out[5:0]),
      .calen(pins_out[6]),
      .lock (pins_out[7])
  );

endmodule
