`timescale 1ns / 1ps

// Sequencer top for ngspice's d_cosim
module rumba_seq_cosim (
    // The shim puts the first bit of each SPICE vector on the MSB, so the d_cosim instance lists
    // [clk pd vddd_ok] and [en pre_n ready] in this order.
    input  wire [2:0] digital_in,
    output wire [2:0] digital_out
);

  wire pre;

  rumba_seq sequencer (
      .CLK    (digital_in[2]),
      .PD     (digital_in[1]),
      .VDDD_OK(digital_in[0]),
      .EN     (digital_out[2]),
      .PRE    (pre),
      .READY  (digital_out[0])
  );

  // PRE leaves the synthesised sequencer through an inverter, which the SPICE side simulates as the kit's
  // cell. Handing over its input also makes the operating point at time zero, where every d_cosim output
  // is 0, the power-down state (PRE high) instead of a state the macro never sees.
  assign digital_out[1] = ~pre;

endmodule
