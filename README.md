# rumba-biquad

rumba-biquad is a transimpedance lowpass hard macro on IHP SG13G2 for the anti-alias stage between a
current-output sensor and the ADC of an automotive sensor-interface chip. It has a corner of 3.98 MHz at
Q = 1 and a passband gain of -10 kOhm, runs from 3.0 to 3.6 V over -40 to 125 C, and powers down between
samples. The filter is the two-DVCC mixed-mode biquad of "Mixed-mode biquadratic filter using two DVCCs,
two grounded capacitors and three grounded resistors" (Section II, transimpedance responses), with the
sensor current entering the Iin3 node. Its datasheet is doc/datasheet.md.

## How it works

Every resistor and capacitor returns to an internal mid-rail VMID, which is the signal ground of the
filter, and VOUT is read against VMID. Each DVCC forces its X terminal to follow Y and copies the X
current to its Z outputs.

```
                 +----------------- DVCC1 Z1+ ----------------------+
                 v                                                  |
 IIN --[hold]--> A ----> Y  DVCC2  X --R1-- VMID                    |
                 |          Z- ----------+                          |
                 C1                      v                          |
                 |                       B ----> Y  DVCC1  X --R2-- VMID
                VMID                     |          Z- --> B
                                         C2         Z2+ --> VOUT --R3-- VMID
                                         |                   |
                                        VMID            0.2 pF ADC

 IBIAS --> [bias] --NB, NC, PB, PC (RC filtered)--> DVCC1, DVCC2
                  --IMID--> [midrail] --> VMID   (rhigh divider tap, two-stage buffer)
 CLK, PD --> [rumba_seq] --EN, PRE--> [lshift] --> bias, midrail, hold, DVCCs
                         --READY
```

With C1 = C2 = 4 pF and R1 = R2 = R3 = 10 kOhm,

    vOUT/I = -R3·G1·G2 / (s²·C1·C2 + s·C1·G2 + G1·G2),   f0 = 1/(2π·sqrt(R1·R2·C1·C2)),   Q = sqrt(R2·C2/(R1·C1))

The Z outputs also copy the current into the X node's own capacitance, a lead of R·Cx. Each DVCC therefore
keeps its dominant pole at the X device's gate, holds X under 0.15 pF (a small MIM capacitor on X sets the
lead), and sets its follower's lag to cancel that lead at f0. Node capacitances pull f0 about
5% below 3.98 MHz at typical.

In power-down (PD high) every bias line sits at its off rail, IBIAS is pulled to VDD, the hold switches tie
nodes A and B and VOUT to VMID, and VMID is tied to the always-on divider tap. When PD falls, the sequencer
synchronises it, raises EN, holds the filter in precharge for 3 clock cycles, releases it and raises READY
6 cycles later.

| Block | File |
|---|---|
| DVCC1, PMOS pair, class-A NMOS X stage, Z1+, Z2+ and Z- | cells/dvcc1.spice |
| DVCC2, NMOS pair, class-A PMOS X stage, Z- | cells/dvcc2.spice |
| cascode bias tree with filtered gate lines, start-up kicks and power-down switches | cells/bias.spice |
| rhigh divider, filtered tap and two-stage mid-rail buffer | cells/midrail.spice |
| precharge and sensor-steering switches | cells/hold.spice |
| 1.2 V to 3.3 V level shifter | cells/lshift.spice |
| top level, with the passives and estimated wire loads | cells/rumba_biquad.spice |
| sequencer | rtl/rumba_seq.sv |

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | analog supply and ground |
| VDDD | supply | 1.08 to 1.32 V | sequencer and level-shifter inputs |
| IIN | input | analog | sensor current, 0 to 50 uA into the pin |
| VOUT | output | analog | lowpass output, -10 kOhm, read against VMID |
| VMID | output | analog | mid-rail, reference for the ADC |
| IBIAS | input | analog | 10 uA reference sunk by the macro |
| CLK | input | VDDD | 10 MHz clock, free-running |
| PD | input | VDDD | power-down, asynchronous, high is off |
| READY | output | VDDD | VOUT is valid |

PD must be high while the supplies rise and for at least 60 us after they reach their level, since the
divider tap settles slowly (54 us to 1 mV at ss_cold). A sampling capacitor must not hang on VOUT directly,
because VOUT has the 10 kOhm output impedance of R3.

## Results

All figures below come from one run of .ci/run on a clean clone at commit f3cf88b, which ran
`signoff run` on signoff/rumba_biquad.toml, signoff/dvcc1.toml and signoff/dvcc2.toml. DVCC1 and DVCC2
were simulated as extracted from their drawn layouts (capacitance only), and the other blocks (bias,
mid-rail, hold, level shifters) as schematics with the top level's estimated wire loads. signoff's own
table calls these rows "met on the schematic", since the top level is a schematic. All three
configurations read SIGNOFF PASS, and the four planted faults were caught (two in circuits, one in
the layout, one in the logic). The only item
then left in signoff/pending was this datasheet, which the run's figures fill. doc/datasheet.md gives the
full table with minimum, typical and maximum, and the curves.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| f0 | 3.582 to 4.378 MHz at tt | 3.775 | 3.153 | 4.565 | ac |
| Q | 0.85 to 1.15 | 0.971 | 0.952 | 1.003 | ac |
| Q, 30 mismatch samples at each corner | 0.85 to 1.15 | 0.942 to 1.004 | 0.928 to 0.986 | 0.970 to 1.035 | ac |
| passband gain | 9.5 to 10.5 kOhm at tt | 9.91 | 10.75 | 9.12 | ac |
| settled DC gain after wake-up | 8.5 to 11.5 kOhm | 9.89 | 10.74 | 9.11 | wake |
| model f0 against the transistors' | at most 3% | 0.024 | 0.207 | 0.101 | model |
| model f0 and Q | (model) | 3.776, 0.968 | 3.159, 0.959 | 4.570, 0.988 | model |
| wake-up, larger of 1 uA and 50 uA | 2 us (stretch 1 us) | 0.80 | 0.87 | 0.73 | wake |
| READY after VOUT settled | at least 0 us | 0.229 | 0.153 | 0.295 | wake |
| READY after VOUT settled at ss, 3.0 V, 125 C | at least 0 us (our own) | | 0.143 | | wake |
| READY after VOUT settled, first wake after supply-up | at least 0 us | | 0.164 | | powerup |
| active supply current, 50 uA input | 1.2 mA at tt | 0.749 | 0.740 | 0.757 | wake |
| standby current, sequencer as kit cells, CLK running | 3 uA at ff_hot | | | 2.29 | standby |
| output noise, 10 kHz to 10 MHz | 300 uVrms | 276 | 287 | 271 | noise |
| THD, 500 kHz, 0.5 Vpp | -45 dB | -51.5 | -48.8 | -54.1 | thd |
| output offset, 30 mismatch samples | +-30 mV (stretch) | -28.8 to 36.1 (missed) | | | offset |
| mid-rail loop phase margin | 60 deg | 95.3 | 99.9 | 89.4 | midrail_loop |
| DVCC1 loop phase margin | 60 deg | 70.2 | 64.5 | 70.3 | dvcc1_loop |
| DVCC2 loop phase margin | 60 deg | 79.7 | 77.1 | 82.1 | dvcc2_loop |
| DVCC1 phase of i_Z/v_Y at f0, worst Z | +-1 deg (our own, stretch) | -0.81 | +0.36 | -1.66 (missed) | dvcc1_loop |
| DVCC2 phase of i_Z/v_Y at f0 | +-1 deg (our own, stretch) | -0.31 | +0.13 | -0.97 | dvcc2_loop |
| bias start-up | 0.5 us | 0.301 | 0.301 | 0.301 | startup |
| level-shifter delay | 10 ns (our own) | 1.60 | 2.19 | 1.56 | lshift |
| DVCC1 follower loop, cell alone | 60 deg (our own) | 83.1 | 77.3 | 86.5 | dvcc1_alone |
| DVCC2 follower loop, cell alone | 60 deg (our own) | 72.0 | 66.5 | 77.6 | dvcc2_alone |

| Sequencer figure | Limit | Value | Bench |
|---|---|---|---|
| testbench failures | 0 | 0 | seq_bench |
| unknown outputs after PD | 0 | 0 | seq_reset |
| worst setup slack, slow and fast Liberty, 5% derate | at least 0 ns | 8.82 ns | seq_flow |
| worst hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.107 ns | seq_flow |
| routing DRC and antenna violations | 0 | 0 (51 cells) | seq_flow |

The loop margins are read by Middlebrook's double injection at the break, in the whole circuit except
for the two rows on the cells alone. The standby current rose from 0.947 uA, with the sequencer in
d_cosim, to 2.29 uA with the routed sequencer as kit cells, and "Design failures" (Sequencer and level shifter) gives
the split. The runs at the crossings of the specification's ranges are in "Crossings of the
specification's ranges".

## Layout

Both DVCCs are drawn by layout/dvcc.py, a short gdstk script. It reads each cell's SPICE netlist, so the
drawing follows the schematic, draws every device with the kit's PCells (nmosHV, pmosHV, cmim, rppd,
ptap1, ntap1) through KLayout's Python module, and places and wires them by coordinates. `make gds` writes
build/gds/dvcc1.gds and build/gds/dvcc2.gds, which are not committed.

Each cell has PMOS rows in one NWell with an ntap ring, and NMOS rows between ptap strips, so that every
N+ area lies well within 20 um of a substrate tie. The input pair, the XM3/XM4 mirror and the flip mirror
are drawn ABBA, the pair with a dummy at each end. The X device and its three copies form one
common-centroid array with dummies at both ends, since their ratio is the Z current gain. Wiring is on
Metal1 to Metal3, and Metal4, Metal5 and TopMetal1 appear only at the MIM terminals. X and XS stay on
Metal1 and Metal2 and never run beside a Z output.

| Cell | Size, bounding box from `make gds` | Devices in LVS |
|---|---|---|
| DVCC1 | 100.0 x 114.5 um | 30 |
| DVCC2 | 80.0 x 96.3 um | 22 |

Each DVCC has a configuration of its own (signoff/dvcc1.toml, signoff/dvcc2.toml) in which the kit's
KLayout deck runs DRC, Magic and netgen run LVS against the cell's netlist, and the follower loop is
simulated on the extracted cell alone. layout/rules.py (`make rules`) measures two of the kit's rules on
both GDS with our own code: LU.b and the wide-metal spacing rules. The pictures below are made by
layout/plot.py (`make plots`) from the drawn GDS.

![DVCC1 layout](doc/dvcc1_layout.png)
![DVCC2 layout](doc/dvcc2_layout.png)

## Model

rumba/model.py predicts f0, Q and output noise from the blocks. Each DVCC is written as
v_X = α(s)·v_Y - R_X·i_X and i_Zk = β_k(s)·i_X, where i_X is the whole X-stage current (into R, the X
node's own capacitance C_X and the wiring), and each Z output has its own r_Z and C_Z. The model solves
the two node equations with the node capacitances

    node A:  I + β11·i_X1 = vA·(s·(C1 + C_A) + G_A)
    node B:  -β13·i_X1 - β21·i_X2 = vB·(s·(C2 + C_B) + G_B)
    vOUT = β12·i_X1 / (G3 + s·(C_O + C_ADC))

on the ac bench's frequency grid and reads f0 and Q with the same pole-pair fit as the transistors. Its
noise is the thermal noise of R1 to R3 and each DVCC's input voltage noise and Z-output current noise,
carried through the same network from 10 kHz to 10 MHz.

The command bench `model` fits every parameter at the corner it runs at. It simulates each DVCC (AC and
.noise, on the real bias cell with the Z outputs held at their node levels), one rppd of the drawn size,
one 51.6 um cap_cmim and the hold cell with the sensor behind it, all through signoff's header and
netlist, so that the DVCCs enter extracted. It writes the fitted parameters to model_params.toml in its
run folder, simulates the whole circuit's AC response and prints f0_error_pct, the magnitude of
f0_model/f0 - 1 in percent, with the model's f0, Q and noise beside it. For a what-if, edit a parameter
file and run the model alone:

    python3 -m rumba.model doc/model/tt.toml

doc/model/ holds the parameters that the CI run of the results above fitted at each corner. `make sweep` runs the model
bench over temperature and supply outside CI and writes "The model over temperature and supply".

## Sequencer

rtl/rumba_seq.sv is the power sequencer. Its self-checking testbench (tb/rumba_seq_tb.sv) compares the RTL on
every clock and PD edge with a cycle model of its own, through PD pulses of every length from 1 to 1,500 ns
at six phases against CLK, PD rising in each of the 12 states at every 1 ns phase, and 156 stops and
restarts of CLK while awake. The reset test (tb/rumba_seq_reset_tb.sv) starts five copies with every flop
unknown and counts unknown output bits after PD rises. Both run in Icarus through `make seq-bench` and
`make seq-reset`.

flow/run.sh takes the sequencer through the stock OpenROAD flow on sg13g2_stdcell with the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners and a 5% derate, retimes the routed design at
both corners and prints the worst setup and hold slack and the routing and antenna violations.
flow/spice_netlist.py types the routed netlist out as the kit's sg13g2 cells in SPICE
(build/flow/rumba_seq.spice, from `make seq-netlist`), and the standby bench runs that netlist with CLK
running, so the clock gate and the leakage of every cell count in the standby current. The wake and
power-up benches keep the RTL in d_cosim.

## Getting started

Two commands set up a fresh machine with the PDK under PDK_ROOT, ngspice, Icarus Verilog and `signoff`.
The first runs the main job at typical (the response, wake-up and noise of the whole circuit), the second
runs the tests of the measurement code:

    python3 -m pip install -r requirements.txt && make typical
    make test

`make typical` leaves each bench's deck and log under build/signoff/, and each run's table in
build/signoff/rumba_biquad.sim.BENCH/spec/table.md.

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace, which judges what the project built against
the specification's locked limits (signoff/rumba_biquad.limits.toml, included by signoff/rumba_biquad.toml).
`signoff run signoff/rumba_biquad.toml` runs every bench at tt, ss_cold and ff_hot, the mismatch samples,
the model bench, the sequencer's testbench, reset test and flow, and the planted faults. Its last line is
the verdict, and only SIGNOFF PASS is signed off. Anything still open stands in signoff/pending with its
reason. CI (.ci/run) builds the sequencer model, both DVCC layouts and the sequencer's gate-level
netlist (`make seq-netlist`, which runs the stock flow once), runs our own rule script and the tests,
runs `signoff run` on each configuration in signoff/ (the whole circuit, DVCC1 and DVCC2) and prints
signoff/pending. Three records are too long for CI and are run by make targets, with their results
committed: `make crossings` (doc/crossings.md), `make sweep` (doc/sweep.md) and `make stopband` (the
stopband floor in the datasheet's application notes).

## Repository

| Folder | Contents |
|---|---|
| cells/ | the SPICE subcircuits, one block a file |
| rtl/ | the sequencer and its d_cosim top |
| tb/ | the sequencer's self-checking testbench and its reset test |
| flow/ | the sequencer's stock-flow configuration, its run script, report reader and SPICE netlist writer |
| benches/ | ngspice testbenches and their shared fixtures |
| rumba/ | measurement code used by the benches' post scripts, the model, its bench and the datasheet plots |
| sizing/ | gm/ID tables of sg13_hv_nmos and sg13_hv_pmos, and their generator |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| layout/ | the DVCC layout script, its picture generator and our own rule script |
| crossings/ | the crossing corners, their runner and their report generator |
| sweep/ | the model sweep's runner and report generator |
| studies/ | the configuration of the stopband run |
| tests/ | tests of the measurement code, the model, the flow scripts and the rule script, their inputs, and the planted faults |
| doc/ | datasheet, design review, design failures, the crossings and sweep reports, fitted model parameters and the pictures |
