`timescale 1ns / 1ps

// Power sequencer of the filter. PD high, or VDDD_OK low while the logic supply is not good, resets
// every flop at once and stops the clock in the kit's clock gate, so the macro drops back to
// power-down from any state. Once both are released, a two-flop synchroniser raises EN, the filter
// stays held in precharge for N_BIAS cycles while the bias settles, and READY rises N_SETTLE cycles
// after PRE is released.
module rumba_seq #(
    parameter int N_BIAS   = 3,
    parameter int N_SETTLE = 8
) (
    input  logic CLK,
    input  logic PD,
    input  logic VDDD_OK,
    output logic EN,
    output logic PRE,
    output logic READY
);

  localparam int CountMax   = (N_BIAS > N_SETTLE) ? N_BIAS : N_SETTLE;
  localparam int CountWidth = $clog2(CountMax + 1);

  // We encode the states so that PRE and READY come from state bits and never glitch, and keep
  // synthesis from encoding them afresh.
  typedef enum logic [1:0] {
    STATE_BIAS   = 2'b00,
    STATE_SETTLE = 2'b01,
    STATE_READY  = 2'b11
  } state_t;

  logic off;
  logic gated_clock;
  logic [1:0] wake_sync;
  (* fsm_encoding = "none" *) state_t state;
  logic [CountWidth-1:0] count;

  // Power-down
  // VDDD_OK comes from the analog side, where it is held low until VDDD is near its level, because
  // the flops come back from a dropout in any state.
  assign off = PD | ~VDDD_OK;

  // Clock gate
  // GATE follows off without a flop. Every flop but the first synchroniser stage holds D equal to its
  // reset value while EN is low, so a short first edge or a reset released near an edge is harmless.
  sg13g2_lgcp_1 clock_gate (
      .GCLK(gated_clock),
      .CLK (CLK),
      .GATE(~off)
  );

  // Wake synchroniser
  always_ff @(posedge gated_clock or posedge off) begin
    if (off) wake_sync <= 2'b00;
    else wake_sync <= {wake_sync[0], 1'b1};
  end

  assign EN = wake_sync[1];

  // Bias and settle counts
  logic last_count;
  assign last_count = (state == STATE_BIAS) ? (count == CountWidth'(N_BIAS - 1))
                                            : (count == CountWidth'(N_SETTLE - 1));

  always_ff @(posedge gated_clock or posedge off) begin
    if (off) begin
      state <= STATE_BIAS;
      count <= '0;
    end else if (EN && state != STATE_READY) begin
      if (last_count) begin
        state <= state_t'((state == STATE_BIAS) ? STATE_SETTLE : STATE_READY);
        count <= '0;
      end else begin
        count <= count + 1'b1;
      end
    end
  end

  assign PRE   = ~state[0];
  assign READY = state[1];

endmodule
