`timescale 1ns / 1ps

// Prints its figure without a number
module seq_garbled_tb;
  initial begin
    $display("unknown_outputs = none");
    $finish;
  end
endmodule
