# rumba-biquad

rumba-biquad is a transimpedance lowpass hard macro on IHP SG13G2 for the anti-alias stage between a
current-output sensor and the ADC of an automotive sensor-interface chip. It has a corner of 3.98 MHz at
Q = 1 and a passband gain of -10 kOhm, runs from 3.0 to 3.6 V over -40 to 125 C, and powers down between
samples. The filter is the two-DVCC mixed-mode biquad of "Mixed-mode biquadratic filter using two DVCCs,
two grounded capacitors and three grounded resistors" (Section II, transimpedance responses), with the
sensor current entering the Iin3 node.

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

All figures below come from one run of .ci/run on a clean clone at commit e4bd3f9, which ran
`signoff run` on signoff/rumba_biquad.toml, signoff/dvcc1.toml and signoff/dvcc2.toml. DVCC1 and DVCC2
were simulated as extracted from their drawn layouts (capacitance only), and the other blocks (bias,
mid-rail, hold, level shifters) as schematics with the top level's estimated wire loads. The whole
circuit's verdict was SIGNOFF OPEN: every row below is met except the stretch rows marked, and what is
still open is listed in signoff/pending. Both DVCC configurations read SIGNOFF PASS.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| f0 | 3.582 to 4.378 MHz at tt | 3.775 | | | ac |
| Q | 0.85 to 1.15 | 0.971 | 0.952 | 1.003 | ac |
| Q, 30 mismatch samples at each corner | 0.85 to 1.15 | 0.942 to 1.004 | 0.928 to 0.986 | 0.970 to 1.035 | ac |
| passband gain | 9.5 to 10.5 kOhm at tt | 9.91 | | | ac |
| settled DC gain after wake-up | 8.5 to 11.5 kOhm | 9.89 | 10.74 | 9.11 | wake |
| wake-up, larger of 1 uA and 50 uA | 2 us (stretch 1 us) | 0.80 | 0.87 | 0.73 | wake |
| READY after VOUT settled | at least 0 us | 0.229 | 0.153 | 0.295 | wake |
| READY after VOUT settled at ss, 3.0 V, 125 C | at least 0 us (our own) | | 0.143 | | wake |
| READY after VOUT settled, first wake after supply-up | at least 0 us | | 0.164 | | powerup |
| active supply current, 50 uA input | 1.2 mA at tt | 0.749 | | | wake |
| standby current | 3 uA at ff_hot | | | 0.947 | standby |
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

The loop margins are read by Middlebrook's double injection at the break, in the whole circuit except
for the two rows on the cells alone. Drawing the DVCCs raised the output noise and widened the untrimmed
offset spread, and "Design failures" (Drawn DVCCs) gives the causes. The runs at the crossings of the
specification's ranges are in "Crossings of the specification's ranges". The model's f0 and the sequencer's bench, reset test and flow are not built yet.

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
`signoff run signoff/rumba_biquad.toml` runs every bench at tt, ss_cold and ff_hot, the mismatch samples
and the planted faults. Its last line is the verdict, and only SIGNOFF PASS is signed off. Until every part
of the specification is built, the verdict is SIGNOFF OPEN at best, and every open item stands in
signoff/pending with its reason. CI (.ci/run) builds the sequencer model and both DVCC layouts, runs our own rule
script and the tests, runs `signoff run` on each configuration in signoff/ (the whole circuit, DVCC1 and
DVCC2) and prints signoff/pending. The crossings of the specification's ranges are run outside CI by
`make crossings`, which writes doc/crossings.md.

## Repository

| Folder | Contents |
|---|---|
| cells/ | the SPICE subcircuits, one block a file |
| rtl/ | the sequencer and its d_cosim top |
| benches/ | ngspice testbenches and their shared fixtures |
| rumba/ | measurement code used by the benches' post scripts |
| sizing/ | gm/ID tables of sg13_hv_nmos and sg13_hv_pmos, and their generator |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| layout/ | the DVCC layout script, its picture generator and our own rule script |
| crossings/ | the crossing corners, their runner and their report generator |
| tests/ | tests of the measurement code and the rule script, their inputs, and the planted faults |
| doc/ | design review, design failures, the crossings report and the layout pictures |
