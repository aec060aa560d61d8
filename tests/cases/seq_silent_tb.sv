`timescale 1ns / 1ps

// Runs to its end without printing a figure
module seq_silent_tb;
  initial begin
    $display("done");
    $finish;
  end
endmodule
