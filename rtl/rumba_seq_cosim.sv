`timescale 1ns / 1ps

// Sequencer top for ngspice's d_cosim
module rumba_seq_cosim (
    // The shim puts the first bit of each SPICE vector on the MSB, so the d_cosim instance lists [clk pd] and
    // [en pre ready] in this order.
    input  wire [1:0] digital_in,
    output wire [2:0] digital_out
);

  rumba_seq sequencer (
      .CLK  (digital_in[1]),
      .PD   (digital_in[0]),
      .EN   (digital_out[2]),
      .PRE  (digital_out[1]),
      .READY(digital_out[0])
  );

endmodule
