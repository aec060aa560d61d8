# rumba-biquad datasheet

rumba-biquad is a transimpedance lowpass hard macro on IHP SG13G2 for the anti-alias stage between a
current-output sensor and the ADC of an automotive sensor-interface chip. It turns a 0 to 50 uA sensor
current into a voltage with a gain of -10 kOhm, filters it with a second-order lowpass of 3.98 MHz nominal
corner at Q = 1, and powers down between samples. A 1.2 V sequencer wakes it from a PD pin and flags READY
once the output has settled.

The filter is the two-DVCC mixed-mode biquad of "Mixed-mode biquadratic filter using two DVCCs, two
grounded capacitors and three grounded resistors" (Section II, transimpedance responses), with the
sensor current entering the Iin3 node. Two 4 pF MIM capacitors and three 10 kOhm poly resistors set the
response, and every one of them returns to an internal mid-rail VMID, which is the filter's signal ground.

## Block diagram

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

| Block | Function |
|---|---|
| DVCC1 | PMOS differential pair and class-A NMOS X follower, Z1+ into node A, Z2+ into VOUT, Z- into node B (drawn) |
| DVCC2 | NMOS differential pair and class-A PMOS X follower, Z- into node B (drawn) |
| bias | cascode mirror tree from IBIAS, RC-filtered gate lines, start-up kicks and power-down switches |
| midrail | rhigh divider, filtered tap and a two-stage Miller buffer that drives VMID |
| hold | precharge switches on nodes A, B and VOUT, the switches that steer IIN onto node A or to VSS, and the equalizer that holds VMID at mid-rail before the tap joins it |
| lshift | 1.2 V to 3.3 V level shifters for EN and PRE, held in the power-down state while GOOD is low |
| vgood | VDDD-good detector on VDD, with GOOD and GOODB at VDD and VDDD_OK at VDDD |
| rumba_seq | PD synchroniser, clock gate and the bias and settle counts, in sg13g2 standard cells |

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | analog supply and ground |
| VDDD | supply | 1.08 to 1.32 V | sequencer and level-shifter inputs |
| IIN | input | analog | sensor current, 0 to 50 uA into the pin, source capacitance at most 0.2 pF |
| VOUT | output | analog | lowpass output, -10 kOhm, read against VMID |
| VMID | output | analog | mid-rail, reference for the ADC |
| IBIAS | input | analog | 10 uA reference sunk by the macro |
| CLK | input | VDDD | 10 MHz clock, free-running |
| PD | input | VDDD | power-down, asynchronous, high is off |
| READY | output | VDDD | VOUT is valid |

## Operation

With C1 = C2 = 4 pF and R1 = R2 = R3 = 10 kOhm the transfer from IIN to VOUT is

    vOUT/I = -R3·G1·G2 / (s²·C1·C2 + s·C1·G2 + G1·G2),   f0 = 1/(2π·sqrt(R1·R2·C1·C2)),   Q = sqrt(R2·C2/(R1·C1))

R3 sets only the gain, and Q depends only on ratios of like parts, so the process corners of the poly
resistors and MIM capacitors move f0 and leave Q alone. Each DVCC copies the whole X-terminal current to
its Z outputs, including the current into the X node's own capacitance, which adds a lead of R·Cx. Each
DVCC keeps its dominant pole at the X device's gate, sets the X node's total with a small MIM capacitor,
and sets its follower's closed-loop lag to cancel that lead at f0, so Q stays near 1 without a trim. The
capacitance of the sensor and of the filter's own nodes pulls f0 about 5% below 3.98 MHz at typical.

While PD is high, every bias branch is off, IBIAS is pulled to VDD, the sequencer's clock is gated off
and its flip-flops are held in reset. The precharge switches hold nodes A and B and VOUT at VMID, VMID is
held at the always-on rhigh divider tap, and the hold cell steers the sensor current to VSS. When PD
falls, the sequencer synchronises it to CLK, raises EN (bias on, IIN steered onto node A), holds the
filter in precharge for 3 cycles while the bias settles, releases it, and raises READY 8 cycles later.
At 10 MHz READY therefore rises 1.2 to 1.3 us after PD falls, depending on the phase of CLK. PD is
asynchronous, and raising it in any state returns the macro to power-down at once.

The bias lines take a few nanoseconds to die after EN falls, and the DVCCs' PMOS sources outlast their
NMOS sinks, so the DVCC outputs push charge into the shorted filter nodes. The tap would keep that charge
for several microseconds and hand it to VMID at the next wake. The hold cell therefore keeps the tap apart
from VMID for 0.5 to 1.5 us after EN falls, while a 100 kOhm divider holds VMID and the filter nodes at
mid-rail, and joins them only then. READY rises after VOUT has settled on a wake after any time in
power-down, from a PD pulse while awake to a power-down long enough for the tap to settle (the READY rows
below, and "Design failures", Mid-rail and hold).

The VDDD-good detector runs on VDD. While VDDD is below its threshold (0.68 to 0.86 V over the locked
corners), it holds both level shifters in the power-down state, whatever PD and the sequencer's
outputs are, and its output VDDD_OK resets the sequencer together with PD, so that flip-flops that come
back from a VDDD dropout in any state start from reset.

## Electrical characteristics

The figures come from one run of .ci/run on a clean clone at commit 7140503, in which `signoff run`
simulated every bench at the three locked corners, the noise bench at -40, 27 and 125 C at each of them,
and 30 mismatch samples where a row asks for them. Typical is tt (3.3 V, 27 C). Minimum and maximum are
taken over tt, ss_cold (ss, 3.0 V, -40 C, slow passives) and ff_hot (ff, 3.6 V, 125 C, fast passives),
and over the mismatch samples where the conditions say so. The source column tells where each figure
comes from:

| Source | Meaning |
|---|---|
| X | the whole circuit on transistors, with DVCC1 and DVCC2 extracted from their drawn layouts (capacitance only) and the other blocks as schematics with estimated wire loads, in the CI run named above |
| X, gate | as X, with the sequencer as routed by the stock flow and simulated as the kit's sg13g2 transistor cells |
| D | one DVCC extracted, simulated alone in its own configuration, in the same CI run |
| M | the model (rumba/model.py) with its parameters fitted from block benches at that corner, in the same CI run |
| S | as X, but from `make stopband` at commit 5c70012, outside CI |
| L | the sequencer's logic in Icarus, or its routed netlist in OpenSTA, in the same CI run |

Conditions are VDD 3.0 to 3.6 V, VDDD 1.08 to 1.32 V, -40 to 125 C, IBIAS 10 uA, CLK 10 MHz, a 25 uA
input (AC benches) with the sensor's 10 MOhm and 0.2 pF on IIN, and the ADC's input as 0.2 pF across
VOUT and VMID, unless stated. "Spec" gives the specification's limit, or "own" for a limit the design
holds itself.

| Parameter | Conditions | Min | Typ | Max | Unit | Spec | Source |
|---|---|---|---|---|---|---|---|
| Transimpedance gain, passband | 10 kHz, magnitude | 9.14 | 9.94 | 10.79 | kOhm | 9.5 to 10.5 at tt | X |
| Settled DC gain after wake-up | between the 1 uA and 50 uA inputs | 9.13 | 9.93 | 10.77 | kOhm | 8.5 to 11.5 | X |
| Pole frequency f0 | complex pole pair | 3.150 | 3.778 | 4.586 | MHz | 3.582 to 4.378 at tt | X |
| Pole quality factor Q | | 0.955 | 0.980 | 1.026 | | 0.85 to 1.15 | X |
| Q under mismatch | 30 samples at each corner | 0.927 | | 1.062 | | 0.85 to 1.15 | X |
| Output pole, R3 with the ADC's input | real pole of the same fit | 24.4 | 32.1 | 34.4 | MHz | | X |
| Stopband attenuation | 100 MHz against 1 MHz | 32.0 | 35.1 | 38.7 | dB | | S |
| THD | 500 kHz, 25 uA +- 25 uA in, 0.5 Vpp out | | -53.4 | -49.2 | dB | at most -45 | X |
| Output noise | 10 kHz to 10 MHz, from .noise, at -40, 27 and 125 C | 195 | 228 | 264 | uVrms | at most 300 | X |
| of which the bias tree | the same runs | 41 | 46 | 53 | uVrms | | X |
| Output offset, untrimmed | 30 mismatch samples at tt | -12.9 | | 14.1 | mV | +-30, stretch | X |
| Wake-up time | PD falling to VOUT within 1%, larger of 1 uA and 50 uA | 0.740 | 0.807 | 0.881 | us | at most 2 (stretch 1, missed at ss, 3.0 V, 125 C, slow passives: 1.16 us in the crossing run) | X |
| READY after VOUT settled | smaller of 1 uA and 50 uA | 0.345 | 0.418 | 0.485 | us | at least 0 | X |
| READY after VOUT settled | ss, 3.0 V, 125 C, slow passives, 1 uA | 0.066 | | | us | at least 0, own | X |
| READY after VOUT settled, second wake | after a 20 ns PD pulse and after 3 us of power-down while awake, smaller of 1 uA and 50 uA | 0.347 | 0.420 | 0.485 | us | at least 0, own | X |
| READY after VOUT settled, second wake | the same, ss, 3.0 V, 125 C, slow passives | 0.061 | | | us | at least 0, own | X |
| READY after VOUT settled, first wake | PD held 60 us after the supplies rise, ss_cold | 0.353 | | | us | at least 0, own | X |
| READY after VOUT settled, VDDD late | VDD up 10 us before VDDD, PD falling 60 us later | 0.351 | 0.422 | 0.485 | us | at least 0, own | X |
| READY after VOUT settled, VDDD dropout | VDDD at 0 V for 20 us with PD low | 0.352 | 0.421 | 0.485 | us | at least 0, own | X |
| Wake-up after a VDDD dropout | VDDD back at half its level to VOUT within 1%, PD low | 0.991 | 1.155 | 1.325 | us | | X |
| Supply current, active | 50 uA input, VDD + VDDD + IBIAS | 0.741 | 0.749 | 0.757 | mA | at most 1.2 at tt | X |
| Supply current, PD high | ff_hot, CLK running at 10 MHz | | | 2.49 | uA | at most 3 at ff_hot | X, gate |
| of which VDDD | ff_hot, CLK running | | | 1.50 | uA | | X, gate |
| Sensor current to VSS, PD high | 50 uA sensor, from the sensor's own supply | | | 50 | uA | | X, gate |
| Supply current, VDDD absent | VDD up, VDDD at 0 V, PD and CLK at 0 V | 0.34 | 0.51 | 0.89 | uA | at most 3 at ff_hot, own | X |
| VDDD-good detector, own current | VDD, VDDD present | 104 | 122 | 128 | nA | | X |
| VDDD-good release | VDDD rising over 1 ms | 0.695 | 0.795 | 0.856 | V | at most 1, own | X |
| VDDD-good hold | VDDD falling over 1 ms | 0.680 | 0.780 | 0.841 | V | at least 0.6, own | X |
| VDDD-good detection delay | VDDD falling from full to 0 V in 0.5 us, from half VDDD to GOOD at half VDD | 0.271 | 0.281 | 0.323 | us | | X |
| Bias start-up | EN to every branch within 2%, PRE released 0.6 us after EN | 0.111 | 0.155 | 0.155 | us | at most 0.5 | X |
| Step at PRE's release | largest branch current step, % of its final value | 2.9 | 3.3 | 3.9 | % | | X |
| Settling after PRE's release | back within 2%, on a 0.5 ns print step | | 0.001 | | us | | X |
| Mid-rail buffer phase margin | in the circuit | 89.1 | 95.1 | 99.7 | deg | at least 60 | X |
| DVCC1 follower phase margin | in the circuit, last falling crossing | 65.8 | 68.2 | 68.2 | deg | at least 60 | X |
| DVCC2 follower phase margin | in the circuit, last falling crossing | 75.0 | 76.4 | 77.6 | deg | at least 60 | X |
| DVCC1 loop, lower crossing | rising, near f0 | 4.07 | 4.80 | 5.62 | MHz | | X |
| DVCC1 loop gain where the phase passes -180 deg | 20 to 21 MHz | 12.7 | 15.7 | 18.1 | dB | | X |
| DVCC2 loop gain where the phase passes -180 deg | 9.5 to 10.6 MHz | 22.4 | 24.4 | 25.0 | dB | | X |
| DVCC1 follower phase margin | cell alone, R2 on X | 78.3 | 82.1 | 84.6 | deg | at least 60, own | D |
| DVCC2 follower phase margin | cell alone, R1 on X | 68.9 | 72.3 | 75.9 | deg | at least 60, own | D |
| DVCC1 phase of i_Z/v_Y at f0 | worst of three Z outputs | -2.45 | -1.46 | -0.27 | deg | +-1, own, stretch, missed at tt and ff_hot | X |
| DVCC2 phase of i_Z/v_Y at f0 | | -1.56 | -0.50 | 0.21 | deg | +-1, own, stretch, missed at ff_hot | X |
| Level-shifter delay | 0.1 pF load | 1.70 | 1.77 | 2.53 | ns | at most 10, own | X |
| Model f0 | | 3.159 | 3.781 | 4.590 | MHz | | M |
| Model Q | | 0.964 | 0.978 | 1.011 | | | M |
| Model output noise | 10 kHz to 10 MHz, at the corner's own temperature | 228 | 240 | 257 | uVrms | | M |
| Model f0 error | magnitude of f0_model/f0 - 1 | 0.064 | 0.064 | 0.263 | % | at most 3 | M |
| Sequencer testbench failures | | | 0 | | | 0 | L |
| Unknown sequencer outputs after PD | | | 0 | | | 0 | L |
| Sequencer setup slack | worst of slow and fast Liberty, 5% derate | | 8.81 | | ns | at least 0 | L |
| Sequencer hold slack | worst of slow and fast Liberty, 5% derate | | 0.105 | | ns | at least 0 | L |
| Sequencer routing and antenna violations | 49 cells | | 0 | | | 0 | L |

The noise row's worst point is ss_cold at 125 C (264 uVrms), a temperature outside that corner's own, which
the row asks for. The model's noise is its own estimate at each corner's own temperature, 5% above the
noise bench at tt (240 against 228 uVrms). ngspice has no periodic noise analysis, so every noise figure
here is that of the awake filter from .noise, with the sequencer's outputs held at their ready levels. In
the CI run named above, ngspice found every operating point by Newton or gmin stepping, none by its
transient fallback; the ac and offset benches start Newton at the awake operating point of their corner
(design failures, "Operating point of the whole circuit").

### What the loop figures measure

Each loop figure is read by Middlebrook's double injection at a break in the whole circuit, with the
filter's capacitors, resistors and sensor in place. In the DVCC1 loop the filter's own loop through C2
shares the break: the loop gain rises through 0 dB near f0 (the lower crossing), its phase passes
-180 deg near 20 MHz with 12.7 to 18.1 dB of gain left, and it falls through 0 dB a second time at 83 to
143 MHz, where the loop is the follower's. The follower's phase margin is read at that last falling
crossing, and every crossing is printed with its margin in the bench's log. The gain at the -180 deg
point is the gain that the loop may lose there before it would oscillate. DVCC2's loop shows the same two
crossings (2.4 to 3.5 MHz and 74 to 121 MHz), and the mid-rail loop one. "Cell alone" figures come from
each drawn DVCC with only its resistor on X, where the loop is the follower's alone. The phase of i_Z/v_Y
at f0 is the error of each Z output's transconductance R·i_Z/v_Y at f0, which sets the Q error.

## Application notes

### Supply order and power-up

While VDDD is below the detector's threshold, the macro sits in its power-down state whatever PD does,
and draws at most 0.89 uA from VDD (ff_hot), so VDD may come up before VDDD, and VDDD may drop out while
VDD stays up. VDDD rising before VDD, and VDD falling while VDDD stays up, were not simulated. The first
wake must come at least 60 us after VDD has reached its level, since the rhigh divider tap that holds
VMID in power-down settles over tens of microseconds at ss_cold ("Design failures", Mid-rail and
hold): hold PD high for that time. The powerup bench ramps both supplies with PD high and releases PD 60 us
later; the supply bench brings VDD up 10 us before VDDD, releases PD 60 us after VDDD, and then drops
VDDD to 0 V for 20 us while the macro is awake. READY rises after VOUT has settled in each case, by at
least 0.35 us. After a VDDD dropout with PD low the macro wakes by itself once VDDD is back above the
detector's threshold, and READY rises 1.5 to 1.7 us after VDDD is back at half its level.

### Sensor current in power-down

While PD is high, the hold cell steers IIN to VSS, so the sensor keeps sinking its current (up to 50 uA)
through the macro from its own supply. That current flows in none of the macro's supply pins and is not
part of the standby current above. The standby bench feeds the sensor from a source of its own and reads
50 uA in it at ff_hot. A system that must save the sensor's current too must switch the sensor itself.

### Loading VOUT and VMID

VOUT is a current output into R3, so it has an output impedance of 10 kOhm, and VMID is the filter's own
signal ground. Every figure above was taken with the ADC's input as 0.2 pF across VOUT and VMID, as a
differential input buffer presents it, which adds a real pole at 24 to 34 MHz outside the filter's loop.
A load from VOUT to VSS instead turns VMID's movement after a wake into an error of VOUT - VMID: one run of
the wake bench at ss, 3.0 V, 125 C with slow passives, outside CI, read READY 0.145 us before VOUT had
settled with 0.2 pF from VOUT to VSS. A sampling capacitor must not hang on VOUT directly either. For
example 2 pF would move the output pole below 8 MHz, and its kick-back would need about
9·R3·C = 180 ns to settle to 12 bits. Buffer VOUT differentially and read it against VMID.

### Stopband floor above 50 MHz

The response falls at 40 dB a decade above f0 only up to about 50 MHz. Above it, VOUT - VMID rises again
to a floor of 32.0 dB below the passband at 100 MHz at ff_hot (35.1 dB at tt, 38.7 dB at ss_cold). The
floor is set by VMID, not by the filter's nodes. Above f0 the sensor current returns through C1 and C2
into VMID, where the mid-rail buffer shows 988 Ohm at 100 MHz at ff_hot (872 Ohm at tt). `make stopband`
shows it with two diagnostic capacitors in a copy of the AC bench. Holding VMID at AC ground with 10 nF to
VSS brings the attenuation at 100 MHz to 61.4 dB at ff_hot, while holding node B to VMID leaves it at
31.5 dB. A system that must reject sensor content above 50 MHz by more than 32 dB therefore needs a pole
ahead of IIN or behind the ADC's buffer. A capacitor on VMID would also lower the floor, but the mid-rail
buffer's stability has been shown only with the ADC's input and the top level's 60 fF of wiring on VMID.

### Input range and bias

IIN takes 0 to 50 uA into the pin and VOUT then swings 0 to -0.5 V about VMID. The sensor's capacitance
reaches node A through the hold switch and adds to C1: every figure here was taken with 0.2 pF on IIN,
and more lowers Q and f0 and can take them below their rows. IBIAS takes a 10 uA reference current into
the pin from a source that can stand the pin being pulled to VDD in power-down (a PMOS mirror, as in the
benches). CLK must run while the macro wakes. Stopping it while awake only pauses the sequencer's count,
and the testbench shows that READY then rises as many clock cycles after PD fell as it would have.

## Layout

Both DVCCs are drawn by layout/dvcc.py, a gdstk script. It reads each cell's SPICE netlist, so the
drawing follows the schematic, draws every device with the kit's PCells (nmosHV, pmosHV, cmim, rppd,
ptap1, ntap1) through KLayout's Python module, and places and wires them by coordinates. `make gds` writes
build/gds/dvcc1.gds and build/gds/dvcc2.gds, which are not committed.

Each cell is a stack of five bands, one kind of device in each, with a tap strip between bands: the bias
sources with the flip mirror, the bias cascodes, the input pair in a guard ring of its own beside Rz
with Cc over it, the output cascodes, and the X array. The X device and its three copies (DVCC1) or one copy
(DVCC2) form one common-centroid array with dummies at both ends, since their ratio is the Z current
gain. The input pair, XM3/XM4 and the flip mirrors are drawn ABBA with dummies at both ends. No Metal3
crosses a transistor; risers run in lanes between device groups. X and XS stay at least 14.6 um (DVCC1)
and 9.3 um (DVCC2) from any Z output on Metal1. Cx lies over the guard ring's edge and the X riser, and
its size is set so that X keeps its schematic total as extracted (within 1 fF at every corner). Rz lies
over the substrate, the body on VSS that its schematic gives it: in DVCC1, whose Rz shares a p band with
the input pair, the n-well is cut away 1.3 um around the resistor.

| Cell | Size, bounding box from `make gds` | Area, signoff figure | Devices in LVS |
|---|---|---|---|
| DVCC1 | 60.1 x 94.5 um | 5678 um² | 30 |
| DVCC2 | 55.6 x 86.7 um | 4824 um² | 22 |

Every port sits on the cell's edge, so that a top layout can wire it by coordinates. Coordinates are in
the cell's own um, with its lower left corner at (0, 0), and give the centre of the pin where it meets
the edge (`python3 layout/dvcc.py --ports` at commit 5c70012). Supplies are labelled on the Metal1 tap
strip, the rest on a 0.3 um Metal2 track. The top must join X and XS, 4.41 um apart on the right edge of
each cell.

| Port | DVCC1 edge, metal, (x, y) | DVCC2 edge, metal, (x, y) |
|---|---|---|
| Y | left, Metal2, (0, 44.24) | left, Metal2, (0, 54.45) |
| X | right, Metal2, (60.07, 38.63) | right, Metal2, (55.61, 48.84) |
| XS | right, Metal2, (60.07, 43.04) | right, Metal2, (55.61, 53.25) |
| ZP1 | left, Metal2, (0, 49.14) | |
| ZP2 | left, Metal2, (0, 48.54) | |
| ZN | left, Metal2, (0, 27.52) | left, Metal2, (0, 57.96) |
| PB | right, Metal2, (60.07, 73.96) | left, Metal2, (0, 16.56) |
| PC | left, Metal2, (0, 47.34) | right, Metal2, (55.61, 22.66) |
| NB | left, Metal2, (0, 8.76) | right, Metal2, (55.61, 77.98) |
| NC | left, Metal2, (0, 15.46) | right, Metal2, (55.61, 58.56) |
| EN | left, Metal2, (0, 49.74) | right, Metal2, (55.61, 18.96) |
| ENB | right, Metal2, (60.07, 11.16) | left, Metal2, (0, 60.96) |
| VDD | left, Metal1, (0, 92.72) | left, Metal1, (0, 39.17) |
| VSS | left, Metal1, (0, 29.97) | left, Metal1, (0, 85.74) |

Each DVCC has a configuration of its own (signoff/dvcc1.toml, signoff/dvcc2.toml) in which the kit's
KLayout deck runs DRC, Magic and netgen run LVS against the cell's netlist, and the follower loop is
simulated on the extracted cell alone. Both read SIGNOFF PASS in the CI run named above, and the planted
layout fault of DVCC1 (a missing via that splits G) is caught by LVS. `make rules` runs two checks of
our own on both GDS: layout/rules.py measures two of the kit's rules, LU.b and the wide-metal spacing
rules, and layout/bodies.py compares the body net of each rppd and rhigh, as Magic extracts it from the
flattened cell, with its schematic's, which the LVS check does not compare. Both pass in the CI run named above.
The other blocks and the top level are not drawn yet.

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

doc/model/ holds the parameters that the CI run named above fitted at each corner, copied from its run
folders by `make datasheet-plots`, which also draws the curves below. `make sweep` runs the model bench over temperature and supply outside CI and writes "The model
over temperature and supply" (doc/sweep.md), which is still from commit fe7e79f, before the DVCCs were
resized and drawn again.

## Sequencer

rtl/rumba_seq.sv is the power sequencer, reset while PD is high or VDDD_OK is low. Its self-checking
testbench (tb/rumba_seq_tb.sv) compares the RTL on every clock and PD edge with a cycle model of its own,
through PD pulses of every length from 1 to 1,500 ns at six phases against CLK, PD rising in each state at
every 1 ns phase, and stops and restarts of CLK while awake. The reset test (tb/rumba_seq_reset_tb.sv)
starts copies with every flop unknown and counts unknown output bits after reset. Both run in Icarus
through `make seq-bench` and `make seq-reset`.

flow/run.sh takes the sequencer through the stock OpenROAD flow on sg13g2_stdcell with the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners and a 5% derate, retimes the routed design at
both corners and prints the worst setup and hold slack and the routing and antenna violations.
flow/spice_netlist.py types the routed netlist out as the kit's sg13g2 cells in SPICE
(build/flow/rumba_seq.spice, from `make seq-netlist`), and the standby bench runs that netlist with CLK
running, so the clock gate and the leakage of every cell count in the standby current. The wake,
second-wake, power-up and supply benches keep the RTL in d_cosim.

## Typical curves

Each picture below was generated by rumba/plots.py from the CI run at commit 7140503, except the model
sweep, generated by sweep/report.py from `make sweep` at commit fe7e79f, and the layouts, generated by
layout/plot.py from `make gds`. Each says so in its corner.

Transimpedance response at the three corners (X):

![Response](plot_response.png)

Wake-up at tt with a 1 uA and a 50 uA input, each over its own settled value, and READY (X):

![Wake-up](plot_wake.png)

Spectrum of VOUT at ss_cold, the corner with the highest THD, for a 500 kHz input of 25 uA +- 25 uA (X):

![THD spectrum](plot_thd.png)

Output noise density at the three corners, each at -40, 27 and 125 C, from .noise (X):

![Noise density](plot_noise.png)

Q over 30 mismatch samples at each corner (X):

![Q under mismatch](plot_q_mismatch.png)

The model's f0 and Q over temperature at 3.3 V, with the transistors' beside them, from before the DVCCs
were resized. The table is in "The model over temperature and supply" (M):

![Model over temperature](model_sweep.png)

DVCC1 (60.1 x 94.5 um) and DVCC2 (55.6 x 86.7 um) as drawn:

![DVCC1 layout](dvcc1_layout.png)
![DVCC2 layout](dvcc2_layout.png)
