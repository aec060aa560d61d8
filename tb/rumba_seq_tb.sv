`timescale 1ns / 1ps

// Self-checking testbench of the sequencer against a cycle model of its intended behaviour

// Cycle model
// Every output is a function of the power-down condition (PD high or VDDD_OK low) and of the CLK
// rising edges seen since it last ended.
module rumba_seq_model #(
    parameter int N_BIAS   = 3,
    parameter int N_SETTLE = 8
) (
    input  logic CLK,
    input  logic PD,
    input  logic VDDD_OK,
    output logic EN,
    output logic PRE,
    output logic READY,
    output int   edges
);

  localparam int EnableEdge  = 2;
  localparam int ReleaseEdge = EnableEdge + N_BIAS;
  localparam int ReadyEdge   = ReleaseEdge + N_SETTLE;

  logic off;
  assign off = PD || !VDDD_OK;

  always @(posedge CLK or posedge off) begin
    if (off) edges <= 0;
    else if (edges < ReadyEdge) edges <= edges + 1;
  end

  assign EN    = !off && edges >= EnableEdge;
  assign PRE   = off || edges < ReleaseEdge;
  assign READY = !off && edges >= ReadyEdge;

endmodule

module rumba_seq_tb;

  localparam int N_BIAS = 3;
  localparam int N_SETTLE = 8;
  localparam int Period = 100;
  localparam int LongestPulse = 1500;
  localparam int States = 2 + N_BIAS + N_SETTLE + 1;
  localparam int MessagesShown = 10;

  logic CLK;
  logic PD;
  logic VDDD_OK;
  logic clock_running;
  logic EN, PRE, READY;
  logic model_en, model_pre, model_ready;
  int model_edges;

  // The sequencer as the macro builds it, against the model's counts
  rumba_seq dut (
      .CLK    (CLK),
      .PD     (PD),
      .VDDD_OK(VDDD_OK),
      .EN     (EN),
      .PRE    (PRE),
      .READY  (READY)
  );

  rumba_seq_model #(
      .N_BIAS  (N_BIAS),
      .N_SETTLE(N_SETTLE)
  ) model (
      .CLK    (CLK),
      .PD     (PD),
      .VDDD_OK(VDDD_OK),
      .EN     (model_en),
      .PRE    (model_pre),
      .READY  (model_ready),
      .edges  (model_edges)
  );

  // Clock
  // CLK toggles on a grid offset by half a nanosecond from the integer times at which PD and VDDD_OK
  // move, so that no input edge coincides with a clock edge. Stopping it holds its level.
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

  // Compare a quarter nanosecond after every input edge, once it has settled
  always @(CLK or PD or VDDD_OK) begin
    #0.25;
    compare();
  end

  // The gated clock must stay low in power-down
  always @(posedge dut.gated_clock) begin
    if (PD !== 1'b0) fail("the gated clock rose while PD was high");
    if (VDDD_OK !== 1'b1) fail("the gated clock rose while VDDD_OK was low");
  end

  // Coverage of the state at which PD rises or VDDD_OK falls, and of its phase against CLK
  int state_hits[States], ok_state_hits[States];
  int phase_hits[Period], ok_phase_hits[Period];
  realtime last_clock_rise = 0.0;

  always @(posedge CLK) last_clock_rise = $realtime;

  always @(posedge PD) begin
    if ($realtime > 0.0 && VDDD_OK === 1'b1) begin
      state_hits[model_edges]++;
      if (clock_running) phase_hits[int'($realtime - last_clock_rise - 0.5) % Period]++;
    end
  end

  always @(negedge VDDD_OK) begin
    if ($realtime > 0.0 && PD === 1'b0) begin
      ok_state_hits[model_edges]++;
      if (clock_running) ok_phase_hits[int'($realtime - last_clock_rise - 0.5) % Period]++;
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
  // Input edges half a nanosecond after and before each CLK edge, and in the middle of each level.
  // CLK rises at phase 50.5 and falls at phase 0.5.
  int phases[PhaseCount] = '{51, 50, 1, 0, 75, 25};
  int low_pulses = 0, high_pulses = 0, clock_stops = 0;
  int ok_high_pulses = 0, ok_low_pulses = 0, releases = 0;

  localparam int WakeTime = (2 + N_BIAS + N_SETTLE + 1) * Period;
  localparam int LongestSkew = 300;

  // Power-down asserted or released through either input. VDDD_OK drops only while PD is low, and
  // PD rises only while VDDD_OK is high, so that each input alone starts and ends power-down.
  task automatic power_down(input bit by_supply);
    if (by_supply) VDDD_OK = 1'b0;
    else PD = 1'b1;
  endtask

  task automatic wake(input bit by_supply);
    if (by_supply) VDDD_OK = 1'b1;
    else PD = 1'b0;
  endtask

  // Stop the clock after a number of edges since the wake began, at either level, and resume it.
  // Kinds 1 and 3 pulse PD high or VDDD_OK low during the stop. In kinds 2 and 4 the input changes
  // during the stop and is restored only after the clock has run again for a while.
  task automatic clock_stop_trial(input int stop_edge, input bit stop_high, input int kind,
                                  input int stop_length);
    bit by_supply;
    by_supply = kind >= 3;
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
      1, 3: begin
        hold_and_compare(stop_length / 3);
        power_down(by_supply);
        hold_and_compare(stop_length / 3);
        wake(by_supply);
        hold_and_compare(stop_length / 3);
      end
      default: begin
        hold_and_compare(stop_length / 2);
        power_down(by_supply);
        hold_and_compare(stop_length / 2);
      end
    endcase

    clock_running = 1'b1;
    if (kind == 2 || kind == 4) begin
      hold_and_compare(3 * Period);
      wake(by_supply);
    end
    hold_and_compare(WakeTime + 2 * Period);
    PD = 1'b1;
    #(3 * Period);
  endtask

  // Test sequence
  int stop_lengths[2] = '{370, 3000};

  initial begin
    PD = 1'b1;
    VDDD_OK = 1'b1;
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

    // VDDD_OK high for every length with PD low, from each phase, as after a dropout
    scenario = "VDDD_OK falls with PD low";
    PD = 1'b0;
    VDDD_OK = 1'b0;
    #(3 * Period);
    foreach (phases[p]) begin
      for (int length = 1; length <= LongestPulse; length++) begin
        scenario = $sformatf("VDDD_OK high for %0d ns from phase %0d", length, phases[p]);
        align(phases[p]);
        VDDD_OK = 1'b1;
        #(length);
        VDDD_OK = 1'b0;
        ok_high_pulses++;
        #(20 + length % 37);
      end
    end

    // VDDD_OK low for every length, from READY, at each phase
    foreach (phases[p]) begin
      for (int length = 1; length <= LongestPulse; length++) begin
        scenario = $sformatf("VDDD_OK low for %0d ns from phase %0d", length, phases[p]);
        VDDD_OK = 1'b1;
        #(WakeTime);
        if (READY !== 1'b1) fail("READY low before a dropout");
        align(phases[p]);
        VDDD_OK = 1'b0;
        #(length);
        VDDD_OK = 1'b1;
        ok_low_pulses++;
        hold_and_compare(WakeTime);
        VDDD_OK = 1'b0;
        #(20 + length % 37);
      end
    end
    scenario = "PD rises with VDDD_OK high";
    VDDD_OK = 1'b1;
    PD = 1'b1;
    #(3 * Period);

    // PD high and VDDD_OK low together, released in either order and at every skew, at each phase
    foreach (phases[p]) begin
      for (int skew = -LongestSkew; skew <= LongestSkew; skew++) begin
        scenario = $sformatf("PD falls %0d ns after VDDD_OK rises, from phase %0d", skew, phases[p]);
        VDDD_OK = 1'b0;
        #(20 + (skew + LongestSkew) % 37);
        align(phases[p]);
        if (skew >= 0) begin
          VDDD_OK = 1'b1;
          #(skew);
          PD = 1'b0;
        end else begin
          PD = 1'b0;
          #(-skew);
          VDDD_OK = 1'b1;
        end
        releases++;
        hold_and_compare(WakeTime);
        PD = 1'b1;
        #(20 + (skew + LongestSkew) % 37);
      end
    end

    // CLK stopped and restarted while awake
    for (int stop_edge = 0; stop_edge <= 2 + N_BIAS + N_SETTLE + 1; stop_edge++)
      for (int level = 0; level < 2; level++)
        for (int kind = 0; kind < 5; kind++)
          foreach (stop_lengths[s]) clock_stop_trial(stop_edge, level == 1, kind, stop_lengths[s]);

    // Coverage
    begin
      int states_seen, phases_seen, ok_states_seen, ok_phases_seen;
      states_seen = 0;
      phases_seen = 0;
      ok_states_seen = 0;
      ok_phases_seen = 0;
      foreach (state_hits[s]) if (state_hits[s] > 0) states_seen++;
      foreach (phase_hits[p]) if (phase_hits[p] > 0) phases_seen++;
      foreach (ok_state_hits[s]) if (ok_state_hits[s] > 0) ok_states_seen++;
      foreach (ok_phase_hits[p]) if (ok_phase_hits[p] > 0) ok_phases_seen++;
      scenario = "coverage";
      if (states_seen < States) fail($sformatf("PD rose in only %0d of %0d states", states_seen, States));
      if (phases_seen < Period) fail($sformatf("PD rose at only %0d of %0d phases", phases_seen, Period));
      if (ok_states_seen < States)
        fail($sformatf("VDDD_OK fell in only %0d of %0d states", ok_states_seen, States));
      if (ok_phases_seen < Period)
        fail($sformatf("VDDD_OK fell at only %0d of %0d phases", ok_phases_seen, Period));
      $display("pd_low_pulses = %0d", low_pulses);
      $display("pd_high_pulses = %0d", high_pulses);
      $display("pd_rise_states = %0d", states_seen);
      $display("pd_rise_phases = %0d", phases_seen);
      $display("vddd_ok_high_pulses = %0d", ok_high_pulses);
      $display("vddd_ok_low_pulses = %0d", ok_low_pulses);
      $display("vddd_ok_fall_states = %0d", ok_states_seen);
      $display("vddd_ok_fall_phases = %0d", ok_phases_seen);
      $display("releases = %0d", releases);
    end
    $display("clock_stops = %0d", clock_stops);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
