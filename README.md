# rumba-biquad

rumba-biquad is a transimpedance lowpass hard macro on IHP SG13G2 for the anti-alias stage between a
current-output sensor and the ADC of an automotive sensor-interface chip. It has a corner of 3.98 MHz at
Q = 1 and a passband gain of -10 kOhm, runs from 3.0 to 3.6 V over -40 to 125 C, and powers down between
samples. The filter is the two-DVCC mixed-mode biquad of "Mixed-mode biquadratic filter using two DVCCs,
two grounded capacitors and three grounded resistors" (Section II, transimpedance responses), with the
sensor current entering the Iin3 node. The datasheet (doc/datasheet.md) gives the ports, the operation,
the full electrical table, the application notes, the layout and the model.

## Block diagram

Every resistor and capacitor returns to an internal mid-rail VMID, the filter's signal ground, and VOUT
is read against VMID. Each DVCC forces its X terminal to follow Y and copies the X current to its Z
outputs.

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
                                        VMID        ADC input, 0.2 pF across VOUT and VMID

 IBIAS --> [bias] --NB, NC, PB, PC (RC filtered)--> DVCC1, DVCC2
                  --IMID--> [midrail] --> VMID   (rhigh divider tap, two-stage buffer)
 CLK, PD --> [rumba_seq] --EN, PRE--> [lshift] --> bias, midrail, hold, DVCCs
                         --READY
 VDDD, VDD --> [vgood] --GOOD--> [lshift] (held in power-down while VDDD is low)
                       --VDDD_OK--> [rumba_seq] (reset together with PD)
```

With C1 = C2 = 4 pF and R1 = R2 = R3 = 10 kOhm,

    vOUT/I = -R3·G1·G2 / (s²·C1·C2 + s·C1·G2 + G1·G2),   f0 = 1/(2π·sqrt(R1·R2·C1·C2)),   Q = sqrt(R2·C2/(R1·C1))

| Block | File |
|---|---|
| DVCC1, PMOS pair, class-A NMOS X stage, Z1+, Z2+ and Z- (drawn) | cells/dvcc1.spice, layout/dvcc.py |
| DVCC2, NMOS pair, class-A PMOS X stage, Z- (drawn) | cells/dvcc2.spice, layout/dvcc.py |
| cascode bias tree with filtered gate lines, start-up kicks and power-down switches | cells/bias.spice |
| rhigh divider, filtered tap and two-stage mid-rail buffer | cells/midrail.spice |
| precharge and sensor-steering switches, and the equalizer that holds VMID at mid-rail before the tap joins it | cells/hold.spice |
| 1.2 V to 3.3 V level shifter | cells/lshift.spice |
| VDDD-good detector | cells/vgood.spice |
| supply monitor: VDD and VDDD sense, tap charge, release delay and fast path (on its own benches, not yet in the top level) | cells/monitor.spice |
| top level, with the passives and estimated wire loads | cells/rumba_biquad.spice |
| sequencer | rtl/rumba_seq.sv |

## Results

All figures below come from one run of .ci/run on a clean clone at commit 7140503, with
PATH=/usr/local/bin:/usr/bin:/bin and an empty HOME, which ran `signoff run` on
signoff/rumba_biquad.toml, signoff/dvcc1.toml and signoff/dvcc2.toml. DVCC1 and DVCC2 were simulated as
extracted from their drawn layouts (capacitance only), and the other blocks as schematics with the top
level's estimated wire loads. signoff's table calls these rows "met on the schematic", since the top
level is a schematic. All three configurations read SIGNOFF PASS, and the five planted faults were caught
(three in circuits and one in the logic, in the whole circuit's configuration, and one in DVCC1's
layout). signoff/pending then held five items: the bandpass and notch outputs, the supply monitor in the
macro, the supply-order cases with PD low, and the datasheet's supply section, none of them built yet,
and the resistor bodies, which the lvs check does not compare and our own check of `make rules` does.
The datasheet gives every figure with its minimum, typical and maximum.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| f0 (MHz) | 3.582 to 4.378 at tt | 3.778 | 3.150 | 4.586 | ac |
| Q | 0.85 to 1.15 | 0.980 | 0.955 | 1.026 | ac |
| Q, 30 mismatch samples at each corner | 0.85 to 1.15 | 0.952 to 1.013 | 0.927 to 0.987 | 0.997 to 1.062 | ac |
| passband gain (kOhm) | 9.5 to 10.5 at tt | 9.94 | 10.79 | 9.14 | ac |
| settled DC gain after wake-up (kOhm) | 8.5 to 11.5 | 9.93 | 10.77 | 9.13 | wake |
| model f0 against the transistors' (%) | at most 3 | 0.064 | 0.263 | 0.090 | model |
| wake-up, larger of 1 uA and 50 uA (us) | 2 (stretch 1, missed at ss, 3.0 V, 125 C, slow passives: 1.16 in the crossing run) | 0.807 | 0.881 | 0.740 | wake |
| READY after VOUT settled (us) | at least 0 | 0.418 | 0.345 | 0.485 | wake |
| READY after VOUT settled at ss, 3.0 V, 125 C, slow passives (us) | at least 0 (own) | | 0.066 | | wake |
| READY after VOUT settled, wakes after a 20 ns PD pulse and after 3 us of power-down (us) | at least 0 (own) | 0.420 | 0.347 | 0.485 | second_wake |
| the same at ss, 3.0 V, 125 C, slow passives (us) | at least 0 (own) | | 0.061 | | second_wake |
| READY after VOUT settled, first wake 60 us after supply-up (us) | at least 0 (own) | | 0.353 | | powerup |
| READY after VOUT settled, VDDD up 10 us after VDD (us) | at least 0 (own) | 0.422 | 0.351 | 0.485 | supply |
| READY after VOUT settled, after a 20 us VDDD dropout (us) | at least 0 (own) | 0.421 | 0.352 | 0.485 | supply |
| active supply current, 50 uA input (mA) | 1.2 at tt | 0.749 | 0.741 | 0.757 | wake |
| standby current, sequencer as kit cells, CLK running (uA) | 3 at ff_hot | | | 2.49 | standby |
| supply current, VDD up and VDDD at 0 V (uA) | 3 at ff_hot (own) | 0.51 | 0.34 | 0.89 | supply |
| output noise, 10 kHz to 10 MHz, at -40 / 27 / 125 C (uVrms) | 300 | 208 / 228 / 253 | 219 / 240 / 264 | 195 / 215 / 240 | noise |
| THD, 500 kHz, 0.5 Vpp (dB) | -45 | -53.4 | -49.2 | -56.6 | thd |
| output offset, 30 mismatch samples (mV) | +-30 (stretch) | -12.9 to 14.1 | | | offset |
| mid-rail loop phase margin (deg) | 60 | 95.1 | 99.7 | 89.1 | midrail_loop |
| DVCC1 follower phase margin, in the circuit (deg) | 60 | 68.2 | 65.8 | 66.9 | dvcc1_loop |
| DVCC2 follower phase margin, in the circuit (deg) | 60 | 76.4 | 75.0 | 77.6 | dvcc2_loop |
| DVCC1 phase of i_Z/v_Y at f0, worst Z (deg) | +-1 (own, stretch) | -1.46 (missed) | -0.86 | -2.45 (missed) | dvcc1_loop |
| DVCC2 phase of i_Z/v_Y at f0 (deg) | +-1 (own, stretch) | -0.50 | +0.21 | -1.56 (missed) | dvcc2_loop |
| bias start-up, EN to every branch within 2% (us) | 0.5 | 0.155 | 0.111 | 0.148 | startup |
| level-shifter delay (ns) | 10 (own) | 1.77 | 2.53 | 1.70 | lshift |
| VDDD-good release, VDDD rising (V) | at most 1 (own) | 0.795 | 0.856 | 0.695 | lshift |
| VDDD-good hold, VDDD falling (V) | at least 0.6 (own) | 0.780 | 0.841 | 0.680 | lshift |
| DVCC1 follower loop, cell alone (deg) | 60 (own) | 82.1 | 78.3 | 84.6 | dvcc1 alone |
| DVCC2 follower loop, cell alone (deg) | 60 (own) | 72.3 | 68.9 | 75.9 | dvcc2 alone |

| Sequencer figure | Limit | Value | Bench |
|---|---|---|---|
| testbench failures | 0 | 0 | seq_bench |
| unknown outputs after PD | 0 | 0 | seq_reset |
| worst setup slack, slow and fast Liberty, 5% derate | at least 0 ns | 8.81 ns | seq_flow |
| worst hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.105 ns | seq_flow |
| routing DRC and antenna violations | 0 | 0 (49 cells) | seq_flow |

### Supply monitor

The supply monitor (cells/monitor.spice) is built and held to rows of its own on two block benches, but
it is not yet in the top level, which still uses the VDDD-good detector. With the monitor in place the
whole circuit's operating point did not converge in the ac bench ("Design failures", Supply monitor),
so the supply-order cases with PD low and the datasheet's supply section wait for it, and
signoff/pending lists them with the bandpass and notch outputs. The monitor compares VDD/2 from a PMOS
diode divider with VDDD, charges the mid-rail tap for 1 to 2 us after its VDD sense releases, releases
GOOD 28 to 40 us after that, and pulls GOOD and VDDD_OK low within 11 ns of a fast VDD dip. The figures
below come from one run of .ci/run on a clean clone at commit c26c4ed, with PATH=/usr/local/bin:/usr/bin:/bin
and an empty HOME, on the monitor's schematic (monitor_trip and monitor benches). That run read
SIGNOFF PASS on all three configurations, and caught all five planted faults, the monitor's among them.

| Figure | Limit (own) | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| VDD release, VDD rising over 200 us (V) | at most 2.9 | 2.447 | 2.224 | 2.682 | monitor_trip |
| VDD release, 30 mismatch samples at each corner (V) | at most 2.9 | | 2.196 to 2.709 over all 90 | | monitor_trip |
| VDD hold, VDD falling over 200 us (V) | at least 1.5 | 2.198 | 2.009 | 2.361 | monitor_trip |
| VDD hold, 30 mismatch samples at each corner (V) | at least 1.5 | | 1.989 to 2.379 over all 90 | | monitor_trip |
| VDD hysteresis (V) | at least 0.05 | 0.249 | 0.215 | 0.321 | monitor_trip |
| VDDD release / hold (V) | at most 1.0 / at least 0.6 | 0.801 / 0.775 | 0.862 / 0.837 | 0.703 / 0.673 | monitor_trip |
| VDDD release / hold, 90 mismatch samples (V) | at most 1.0 / at least 0.6 | | 0.698 to 0.866 / 0.668 to 0.841 | | monitor_trip |
| VDDD_OK with VDD at 0 V, fraction of VDDD | at most 0.1 | 4.9e-8 | 1.1e-9 | 1.3e-5 | monitor |
| own current, VDD and VDDD up (uA) | at most 0.3 at ff_hot | | | 0.209 | monitor_trip |
| tap charge one-shot (us) | 1 to 2 | 1.366 | 1.192 | 1.712 | monitor |
| GOOD's release delay after the VDD sense (us) | | 32.2 | 28.0 | 40.1 | monitor |
| VDD at 90% to VDDD_OK at half VDDD, 0.2 us dip to 1.0 V (ns) | at most 200 | 8.47 | 10.83 | 6.80 | monitor |

The runs at the crossings of the specification's ranges, the noise bench among them, are in
"Crossings of the specification's ranges" (doc/crossings.md). The design failures and their fixes are
in "Design failures" (doc/failures.md), and the review's findings in doc/design_review.rst.

## Getting started

On a machine with the PDK under PDK_ROOT (/opt/pdk unless set), ngspice, Icarus Verilog, Magic and `signoff`,
two commands do the rest. The first runs the main job at typical (the response, wake-up and noise of the
whole circuit), and the second runs the tests of the measurement code. Each first makes a venv in
build/venv from the system's python3 with the packages of requirements.txt, and every Python step of the
make targets, the benches' post scripts among them, runs in that venv.

    make typical
    make test

`make typical` leaves each bench's deck and log under build/signoff/, and each run's table in
build/signoff/rumba_biquad.sim.BENCH/spec/table.md.

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace, which judges what the project built against
the specification's locked limits (signoff/rumba_biquad.limits.toml, included by signoff/rumba_biquad.toml).
`signoff run signoff/rumba_biquad.toml` runs every bench at tt, ss_cold and ff_hot, the mismatch samples,
the model bench, the sequencer's testbench, reset test and flow, and the planted faults. Its last line is
the verdict, and only SIGNOFF PASS is signed off. Anything still open stands in signoff/pending with its
reason. CI (.ci/run) installs what it uses into the same venv, builds the sequencer model, both DVCC
layouts and the sequencer's gate-level netlist, runs our own layout checks (`make rules`: the rule script
and the check of each drawn resistor's body net) and the tests, runs `signoff run` on each configuration
in signoff/ (the whole circuit, DVCC1 and DVCC2) and prints signoff/pending. Three records are too long for CI and are run by make targets, with their results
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
| rumba/ | measurement code used by the benches' post scripts, the model, its bench, the datasheet plots and the generator of the ac and offset benches' Newton start (`make awake-start`) |
| sizing/ | gm/ID tables of sg13_hv_nmos and sg13_hv_pmos, and their generator |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| layout/ | the DVCC layout script, its picture generator, our own rule script and resistor-body check |
| crossings/ | the crossing corners, their runner and their report generator |
| sweep/ | the model sweep's runner and report generator |
| studies/ | the configuration of the stopband run |
| tests/ | tests of the measurement code, the model, the flow scripts, the rule script and the body check, their inputs, and the planted faults |
| doc/ | datasheet, design review, design failures, the crossings and sweep reports, fitted model parameters and the pictures |
