`timescale 1ns / 1ps

// Self-checking testbench of the sequencer against a cycle model of its intended behaviour

// Cycle model
// Every output is a function of PD and of the CLK rising edges seen since PD last fell.
module rumba_seq_model #(
    parameter int N_BIAS   = 3,
    parameter int N_SETTLE = 6
) (
    input  logic CLK,
    input  logic PD,
    output logic EN,
    output logic PRE,
    output logic READY,
    output int   edges
);

  localparam int EnableEdge  = 2;
  localparam int ReleaseEdge = EnableEdge + N_BIAS;
  localparam int ReadyEdge   = ReleaseEdge + N_SETTLE;

  always @(posedge CLK or posedge PD) begin
    if (PD) edges <= 0;
    else if (edges < ReadyEdge) edges <= edges + 1;
  end

  assign EN    = !PD && edges >= EnableEdge;
  assign PRE   = PD || edges < ReleaseEdge;
  assign READY = !PD && edges >= ReadyEdge;

endmodule

module rumba_seq_tb;

  localparam int N_BIAS = 3;
  localparam int N_SETTLE = 6;
  localparam int Period = 100;
  localparam int LongestPulse = 1500;
  localparam int States = 2 + N_BIAS + N_SETTLE + 1;
  localparam int MessagesShown = 10;

  logic CLK;
  logic PD;
  logic clock_running;
  logic EN, PRE, READY;
  logic model_en, model_pre, model_ready;
  int model_edges;

  rumba_seq #(
      .N_BIAS  (N_BIAS),
      .N_SETTLE(N_SETTLE)
  ) dut (
      .CLK  (CLK),
      .PD   (PD),
      .EN   (EN),
      .PRE  (PRE),
      .READY(READY)
  );

  rumba_seq_model #(
      .N_BIAS  (N_BIAS),
      .N_SETTLE(N_SETTLE)
  ) model (
      .CLK  (CLK),
      .PD   (PD),
      .EN   (model_en),
      .PRE  (model_pre),
      .READY(model_ready),
      .edges(model_edges)
  );

  // Clock
  // CLK toggles on a grid offset by half a nanosecond from the integer times at which PD moves, so
  // that no PD edge coincides with a clock edge. Stopping it holds its level.
  initial begin
    CLK = 1'b0;
    clock_running = 1'b1;
    #0.5;
    forever begin
      #(Period / 2);
      if (clock_running) CLK = ~CLK;
    end
  end

  // Comparison
  int failures = 0;
  int checks = 0;
  string scenario = "start";
  int en_changes = 0, pre_changes = 0, ready_changes = 0;
  logic last_en, last_pre, last_ready;
  bit compared_once = 0;

  // Icarus merges the changes of one time step, so only glitches of finite width are counted here.
  // A zero-width glitch in the netlist needs the gate-level view.
  always @(EN) en_changes++;
  always @(PRE) pre_changes++;
  always @(READY) ready_changes++;

  task automatic fail(input string what);
    failures++;
    if (failures <= MessagesShown)
      $display("FAIL %0.2f ns (%s): %s", $realtime, scenario, what);
  endtask

  function automatic bit unknown(input logic value);
    return value !== 1'b0 && value !== 1'b1;
  endfunction

  task automatic compare_output(input string name, input logic actual, input logic expected,
                                input logic last_expected, input int changes);
    int expected_changes;
    expected_changes = (expected !== last_expected) ? 1 : 0;
    if (unknown(actual)) fail($sformatf("%s is %b", name, actual));
    else if (actual !== expected) fail($sformatf("%s is %b, the model gives %b", name, actual, expected));
    else if (compared_once && changes != expected_changes)
      fail($sformatf("%s changed %0d times where the model changed %0d times", name, changes,
                     expected_changes));
  endtask

  task automatic compare();
    checks++;
    compare_output("EN", EN, model_en, last_en, en_changes);
    compare_output("PRE", PRE, model_pre, last_pre, pre_changes);
    compare_output("READY", READY, model_ready, last_ready, ready_changes);
    last_en = model_en;
    last_pre = model_pre;
    last_ready = model_ready;
    en_changes = 0;
    pre_changes = 0;
    ready_changes = 0;
    compared_once = 1;
  endtask

  // Compare a quarter nanosecond after every CLK and PD edge, once both have settled
  always @(CLK or PD) begin
    #0.25;
    compare();
  end

  // The gated clock must stay low in power-down
  always @(posedge dut.gated_clock) begin
    if (PD !== 1'b0) fail("the gated clock rose while PD was high");
  end

  // Coverage of the state at which PD rises, and of its phase against CLK
  int state_hits[States];
  int phase_hits[Period];
  realtime last_clock_rise = 0.0;

  always @(posedge CLK) last_clock_rise = $realtime;

  always @(posedge PD) begin
    if ($realtime > 0.0) begin
      state_hits[model_edges]++;
      if (clock_running) phase_hits[int'($realtime - last_clock_rise - 0.5) % Period]++;
    end
  end

  // Stimulus helpers
  task automatic align(input int phase);
    int now;
    now = int'($time) % Period;
    #((phase - now + Period) % Period);
  endtask

  task automatic hold_and_compare(input int duration);
    repeat (duration / Period) begin
      #(Period);
      compare();
    end
    #(duration % Period);
  endtask

  localparam int PhaseCount = 6;
  // PD edges half a nanosecond after and before each CLK edge, and in the middle of each level.
  // CLK rises at phase 50.5 and falls at phase 0.5.
  int phases[PhaseCount] = '{51, 50, 1, 0, 75, 25};
  int low_pulses = 0, high_pulses = 0, clock_stops = 0;

  localparam int WakeTime = (2 + N_BIAS + N_SETTLE + 1) * Period;

  // Stop the clock after a number of edges since PD fell, at either level, and resume it. In the
  // second kind PD pulses high during the stop, and in the third it rises during the stop and falls
  // only after the clock has run again for a while.
  task automatic clock_stop_trial(input int stop_edge, input bit stop_high, input int kind,
                                  input int stop_length);
    scenario = $sformatf("clock stopped %s after %0d edges, kind %0d, %0d ns", stop_high ? "high" : "low",
                         stop_edge, kind, stop_length);
    align(stop_high ? 75 : 25);
    PD = 1'b0;
    repeat (stop_edge) @(posedge CLK);
    if (!stop_high && stop_edge > 0) @(negedge CLK);

    // Back onto whole nanoseconds, off the clock's grid
    if (stop_edge > 0) #9.5;
    else #10;
    clock_running = 1'b0;
    clock_stops++;

    case (kind)
      0: hold_and_compare(stop_length);
      1: begin
        hold_and_compare(stop_length / 3);
        PD = 1'b1;
        hold_and_compare(stop_length / 3);
        PD = 1'b0;
        hold_and_compare(stop_length / 3);
      end
      default: begin
        hold_and_compare(stop_length / 2);
        PD = 1'b1;
        hold_and_compare(stop_length / 2);
      end
    endcase

    clock_running = 1'b1;
    if (kind == 2) begin
      hold_and_compare(3 * Period);
      PD = 1'b0;
    end
    hold_and_compare(WakeTime + 2 * Period);
    PD = 1'b1;
    #(3 * Period);
  endtask

  // Test sequence
  int stop_lengths[2] = '{370, 3000};

  initial begin
    PD = 1'b1;
    #(3 * Period);

    // PD low for every length, from each phase
    foreach (phases[p]) begin
      for (int length = 1; length <= LongestPulse; length++) begin
        scenario = $sformatf("PD low for %0d ns from phase %0d", length, phases[p]);
        align(phases[p]);
        PD = 1'b0;
        #(length);
        PD = 1'b1;
        low_pulses++;
        #(20 + length % 37);
      end
    end

    // PD high for every length, from READY, at each phase
    foreach (phases[p]) begin
      for (int length = 1; length <= LongestPulse; length++) begin
        scenario = $sformatf("PD high for %0d ns from phase %0d", length, phases[p]);
        PD = 1'b0;
        #(WakeTime);
        if (READY !== 1'b1) fail("READY low before a power-down pulse");
        align(phases[p]);
        PD = 1'b1;
        #(length);
        PD = 1'b0;
        high_pulses++;
        hold_and_compare(WakeTime);
        PD = 1'b1;
        #(20 + length % 37);
      end
    end

    // CLK stopped and restarted while awake
    for (int stop_edge = 0; stop_edge <= 2 + N_BIAS + N_SETTLE + 1; stop_edge++)
      for (int level = 0; level < 2; level++)
        for (int kind = 0; kind < 3; kind++)
          foreach (stop_lengths[s]) clock_stop_trial(stop_edge, level == 1, kind, stop_lengths[s]);

    // Coverage
    begin
      int states_seen, phases_seen;
      states_seen = 0;
      phases_seen = 0;
      foreach (state_hits[s]) if (state_hits[s] > 0) states_seen++;
      foreach (phase_hits[p]) if (phase_hits[p] > 0) phases_seen++;
      scenario = "coverage";
      if (states_seen < States) fail($sformatf("PD rose in only %0d of %0d states", states_seen, States));
      if (phases_seen < Period) fail($sformatf("PD rose at only %0d of %0d phases", phases_seen, Period));
      $display("pd_low_pulses = %0d", low_pulses);
      $display("pd_high_pulses = %0d", high_pulses);
      $display("pd_rise_states = %0d", states_seen);
      $display("pd_rise_phases = %0d", phases_seen);
    end
    $display("clock_stops = %0d", clock_stops);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
