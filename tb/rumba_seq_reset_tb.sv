`timescale 1ns / 1ps

// Reset test of the sequencer: no output may be unknown once PD has risen or VDDD_OK has fallen

module rumba_seq_reset_tb;

  localparam int Period = 100;
  localparam int Copies = 9;
  localparam int FirstSupplyCopy = 5;
  localparam int WakeCycles = 14;
  localparam int MessagesShown = 10;

  // Each copy starts with every flop unknown and sees PD rise, or VDDD_OK fall with PD low, in its
  // own way:
  //   0  CLK running, PD low from the start, rising while CLK is low
  //   1  CLK running, PD low from the start, rising while CLK is high
  //   2  CLK held low, PD low from the start
  //   3  CLK held high, PD low from the start
  //   4  CLK running, PD unknown from the start
  //   5  CLK running, VDDD_OK high from the start, falling while CLK is low
  //   6  CLK running, VDDD_OK high from the start, falling while CLK is high
  //   7  CLK held low, VDDD_OK high from the start
  //   8  CLK running, VDDD_OK unknown from the start
  logic running_clock;
  logic held_low;
  logic held_high;
  logic [Copies-1:0] clocks;
  logic [Copies-1:0] PD;
  logic [Copies-1:0] VDDD_OK;
  logic [Copies-1:0] EN, PRE, READY;

  assign clocks = {running_clock, held_low, running_clock, running_clock,
                   running_clock, held_high, held_low, running_clock, running_clock};

  for (genvar copy = 0; copy < Copies; copy++) begin : copies
    rumba_seq dut (
        .CLK    (clocks[copy]),
        .PD     (PD[copy]),
        .VDDD_OK(VDDD_OK[copy]),
        .EN     (EN[copy]),
        .PRE    (PRE[copy]),
        .READY  (READY[copy])
    );
  end

  // Clock, rising at phase 50.5 and falling at phase 0.5
  initial begin
    running_clock = 1'b0;
    #0.5;
    forever #(Period / 2) running_clock = ~running_clock;
  end

  int unknown_outputs = 0;
  int checks = 0;
  int known_before_reset = 0;

  function automatic bit unknown(input logic value);
    return value !== 1'b0 && value !== 1'b1;
  endfunction

  task automatic check(input int copy, input string when);
    checks++;
    if ((unknown(EN[copy]) || unknown(PRE[copy]) || unknown(READY[copy])) && unknown_outputs < MessagesShown)
      $display("unknown output, copy %0d, %s at %0.2f ns: EN %b, PRE %b, READY %b", copy, when, $realtime,
               EN[copy], PRE[copy], READY[copy]);
    unknown_outputs += unknown(EN[copy]) + unknown(PRE[copy]) + unknown(READY[copy]);
  endtask

  // Checks from 1 ns after the reset, every quarter cycle while it lasts, then through a wake
  task automatic reset_and_wake(input int copy);
    #1;
    check(copy, "just after the reset");
    repeat (4 * 5) begin
      #(Period / 4);
      check(copy, "in reset");
    end
    if (copy < FirstSupplyCopy) PD[copy] = 1'b0;
    else VDDD_OK[copy] = 1'b1;
    repeat (4 * WakeCycles) begin
      #(Period / 4);
      check(copy, "waking");
    end
  endtask

  initial begin
    held_low = 1'b0;
    held_high = 1'b1;
    PD = {{(Copies - FirstSupplyCopy) {1'b0}}, 1'bx, {(FirstSupplyCopy - 1) {1'b0}}};
    VDDD_OK = {1'bx, {(Copies - FirstSupplyCopy - 1) {1'b1}}, {FirstSupplyCopy {1'b1}}};
    #(3 * Period);

    // Each copy must start unknown, or the test could not see a flop that the reset misses
    for (int copy = 0; copy < Copies; copy++) begin
      if (!(unknown(EN[copy]) || unknown(PRE[copy]) || unknown(READY[copy]))) begin
        $display("copy %0d has known outputs before PD: EN %b, PRE %b, READY %b", copy, EN[copy], PRE[copy],
                 READY[copy]);
        known_before_reset++;
      end
    end

    // The held clocks run again, while the reset still lasts, for the wake
    fork
      begin
        #(2 * Period + 40);
        fork
          forever #(Period / 2) held_low = ~held_low;
          forever #(Period / 2) held_high = ~held_high;
        join_none
      end
    join_none

    fork
      begin
        #25 PD[0] = 1'b1;
        reset_and_wake(0);
      end
      begin
        #75 PD[1] = 1'b1;
        reset_and_wake(1);
      end
      begin
        #40 PD[2] = 1'b1;
        reset_and_wake(2);
      end
      begin
        #40 PD[3] = 1'b1;
        reset_and_wake(3);
      end
      begin
        #60 PD[4] = 1'b1;
        reset_and_wake(4);
      end
      begin
        #25 VDDD_OK[5] = 1'b0;
        reset_and_wake(5);
      end
      begin
        #75 VDDD_OK[6] = 1'b0;
        reset_and_wake(6);
      end
      begin
        #40 VDDD_OK[7] = 1'b0;
        reset_and_wake(7);
      end
      begin
        #60 VDDD_OK[8] = 1'b0;
        reset_and_wake(8);
      end
    join

    $display("output_checks = %0d", 3 * checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (known_before_reset > 0) $fatal(1, "%0d copies did not start unknown", known_before_reset);
    $finish;
  end

endmodule
