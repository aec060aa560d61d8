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
                                        VMID            0.2 pF ADC

 IBIAS --> [bias] --NB, NC, PB, PC (RC filtered)--> DVCC1, DVCC2
                  --IMID--> [midrail] --> VMID   (rhigh divider tap, two-stage buffer)
 CLK, PD --> [rumba_seq] --EN, PRE--> [lshift] --> bias, midrail, hold, DVCCs
                         --READY
```

| Block | Function |
|---|---|
| DVCC1 | PMOS differential pair and class-A NMOS X follower, Z1+ into node A, Z2+ into VOUT, Z- into node B (drawn) |
| DVCC2 | NMOS differential pair and class-A PMOS X follower, Z- into node B (drawn) |
| bias | cascode mirror tree from IBIAS, RC-filtered gate lines, start-up kicks and power-down switches |
| midrail | rhigh divider, filtered tap and a two-stage Miller buffer that drives VMID |
| hold | precharge switches on nodes A, B and VOUT, and the switch that steers IIN onto node A |
| lshift | 1.2 V to 3.3 V level shifters for EN and PRE |
| rumba_seq | PD synchroniser, clock gate and the bias and settle counts, in sg13g2 standard cells |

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

## Operation

With C1 = C2 = 4 pF and R1 = R2 = R3 = 10 kOhm the transfer from IIN to VOUT is

    vOUT/I = -R3·G1·G2 / (s²·C1·C2 + s·C1·G2 + G1·G2),   f0 = 1/(2π·sqrt(R1·R2·C1·C2)),   Q = sqrt(R2·C2/(R1·C1))

R3 sets only the gain, and Q depends only on ratios of like parts, so the process corners of the poly
resistors and MIM capacitors move f0 and leave Q alone. Each DVCC copies the whole X-terminal current to
its Z outputs, including the current into the X node's own capacitance, which adds a lead of R·Cx. Each
follower's closed-loop lag is set to cancel that lead at f0, so Q stays near 1 without a trim. The
capacitance of the sensor and of the filter's own nodes pulls f0 about 5% below 3.98 MHz at typical.

While PD is high, every bias branch is off, IBIAS is pulled to VDD, the sequencer's clock is gated off
and its flip-flops are held in reset. The precharge switches hold nodes A and B and VOUT at VMID, and
VMID is held at the always-on rhigh divider tap. When PD falls, the sequencer synchronises it to CLK,
raises EN (bias on, IIN steered onto node A), holds the filter in precharge for 3 cycles while the bias
settles, releases it, and raises READY 6 cycles later. At 10 MHz READY therefore rises 1.0 to 1.1 us after
PD falls, depending on the phase of CLK. PD is asynchronous, and raising it in any state returns the
macro to power-down at once.

## Electrical characteristics

The figures come from one run of .ci/run on a clean clone at commit f3cf88b, in which `signoff run`
simulated every bench at the three locked corners and 30 mismatch samples where a row asks for them.
Typical is tt (3.3 V, 27 C). Minimum and maximum are taken over tt, ss_cold (ss, 3.0 V, -40 C, slow
passives) and ff_hot (ff, 3.6 V, 125 C, fast passives), and over the mismatch samples where the
conditions say so. The source column tells where each figure comes from:

| Source | Meaning |
|---|---|
| X | the whole circuit on transistors, with DVCC1 and DVCC2 extracted from their drawn layouts (capacitance only) and the other blocks as schematics with estimated wire loads, in the CI run named above |
| X, gate | as X, with the sequencer as routed by the stock flow and simulated as the kit's sg13g2 transistor cells |
| D | one DVCC extracted, simulated alone in its own configuration, in the same CI run |
| M | the model (rumba/model.py) with its parameters fitted from block benches at that corner, in the same CI run |
| S | as X, but from `make stopband` at commit f3cf88b, outside CI |
| L | the sequencer's logic in Icarus, or its routed netlist in OpenSTA, in the same CI run |

Conditions are VDD 3.0 to 3.6 V, VDDD 1.08 to 1.32 V, -40 to 125 C, IBIAS 10 uA, CLK 10 MHz, a 25 uA
input (AC benches) with the sensor's 10 MOhm and 0.2 pF on IIN, and 0.2 pF on VOUT and on VMID, unless
stated. "Spec" gives the specification's limit, or "own" for a limit the design holds itself.

| Parameter | Conditions | Min | Typ | Max | Unit | Spec | Source |
|---|---|---|---|---|---|---|---|
| Transimpedance gain, passband | 10 kHz, magnitude | 9.12 | 9.91 | 10.75 | kOhm | 9.5 to 10.5 at tt | X |
| Settled DC gain after wake-up | between the 1 uA and 50 uA inputs | 9.11 | 9.89 | 10.74 | kOhm | 8.5 to 11.5 | X |
| Pole frequency f0 | complex pole pair | 3.153 | 3.775 | 4.565 | MHz | 3.582 to 4.378 at tt | X |
| Pole quality factor Q | | 0.952 | 0.971 | 1.003 | | 0.85 to 1.15 | X |
| Q under mismatch | 30 samples at each corner | 0.928 | | 1.035 | | 0.85 to 1.15 | X |
| Output pole, R3 with the VOUT load | real pole of the same fit | 30.4 | 38.0 | 38.8 | MHz | | X |
| Stopband attenuation | 100 MHz against 1 MHz | 34.0 | 38.0 | 42.4 | dB | | S |
| THD | 500 kHz, 25 uA +- 25 uA in, 0.5 Vpp out | | -51.5 | -48.8 | dB | at most -45 | X |
| Output noise | 10 kHz to 10 MHz, from .noise | 271 | 276 | 287 | uVrms | at most 300 | X |
| Output offset, untrimmed | 30 mismatch samples at tt | -28.8 | | 36.1 | mV | +-30, stretch, missed | X |
| Wake-up time | PD falling to VOUT within 1%, larger of 1 uA and 50 uA | 0.731 | 0.796 | 0.873 | us | at most 2 (stretch 1) | X |
| READY after VOUT settled | smaller of 1 uA and 50 uA | 0.153 | 0.229 | 0.295 | us | at least 0 | X |
| READY after VOUT settled | ss, 3.0 V, 125 C, slow passives | 0.143 | | | us | at least 0, own | X |
| READY after VOUT settled, first wake | PD held 60 us after the supplies rise, ss_cold | 0.164 | | | us | at least 0 | X |
| Supply current, active | 50 uA input, VDD + VDDD + IBIAS | 0.740 | 0.749 | 0.757 | mA | at most 1.2 at tt | X |
| Supply current, PD high | ff_hot, CLK running at 10 MHz | | | 2.29 | uA | at most 3 at ff_hot | X, gate |
| of which VDDD | ff_hot, CLK running | | | 1.43 | uA | | X, gate |
| Bias start-up | EN to every branch within 2% | | 0.301 | 0.301 | us | at most 0.5 | X |
| Mid-rail buffer phase margin | in the circuit | 89.4 | 95.3 | 99.9 | deg | at least 60 | X |
| DVCC1 follower phase margin | in the circuit | 64.5 | 70.2 | 70.3 | deg | at least 60 | X |
| DVCC2 follower phase margin | in the circuit | 77.1 | 79.7 | 82.1 | deg | at least 60 | X |
| DVCC1 follower phase margin | cell alone, R2 on X | 77.3 | 83.1 | 86.5 | deg | at least 60, own | D |
| DVCC2 follower phase margin | cell alone, R1 on X | 66.5 | 72.0 | 77.6 | deg | at least 60, own | D |
| DVCC1 phase of i_Z/v_Y at f0 | worst of three Z outputs | -1.66 | -0.81 | 0.36 | deg | +-1, own, stretch, missed at ff_hot | X |
| DVCC2 phase of i_Z/v_Y at f0 | | -0.97 | -0.31 | 0.13 | deg | +-1, own, stretch | X |
| Level-shifter delay | 0.1 pF load | 1.56 | 1.60 | 2.19 | ns | at most 10, own | X |
| Model f0 | | 3.159 | 3.776 | 4.570 | MHz | | M |
| Model Q | | 0.959 | 0.968 | 0.988 | | | M |
| Model output noise | 10 kHz to 10 MHz | 287 | 287 | 294 | uVrms | | M |
| Model f0 error | magnitude of f0_model/f0 - 1 | 0.024 | 0.024 | 0.207 | % | at most 3 | M |
| Sequencer testbench failures | | | 0 | | | 0 | L |
| Unknown sequencer outputs after PD | | | 0 | | | 0 | L |
| Sequencer setup slack | worst of slow and fast Liberty, 5% derate | | 8.82 | | ns | at least 0 | L |
| Sequencer hold slack | worst of slow and fast Liberty, 5% derate | | 0.107 | | ns | at least 0 | L |
| Sequencer routing and antenna violations | 51 cells | | 0 | | | 0 | L |

The model's noise is its own estimate, higher than the noise bench's by 4% at tt. ngspice has no
periodic noise analysis, so every noise figure here is that of the awake filter from .noise, with the
sequencer's outputs held at their ready levels.

## Application notes

### Power-up

PD must be high while VDD and VDDD rise, and must stay high for at least 60 us after they have reached
their level. In power-down the rhigh divider tap holds VMID and the filter's nodes, and its large
resistance settles slowly (54 us to 1 mV at ss_cold). The powerup bench ramps the supplies with PD high,
releases PD 60 us later, and READY still rises 0.164 us after VOUT has settled at ss_cold. On the first
cut, one run of the same bench outside CI with PD held for only 1 us read READY 1.53 us too early and
VMID 356 mV low.

### Loading VOUT and VMID

VOUT is a current output into R3, so it has an output impedance of 10 kOhm, and VMID is the filter's own
signal ground. Every figure above was taken with the ADC input buffer as 0.2 pF on VOUT and 0.2 pF on
VMID. With that load the output adds a real pole at 30 to 39 MHz, outside the filter's loop. A sampling
capacitor must not hang on VOUT directly. For example 2 pF would move that pole below 7 MHz, and its
kick-back would need about 9·R3·C = 180 ns to settle to 12 bits. Buffer VOUT first and read it against
VMID.

### Stopband floor above 50 MHz

The response falls at 40 dB a decade above f0 only up to about 50 MHz. Above it, VOUT - VMID rises again
to a floor of 34.0 dB below the passband at 100 MHz at ff_hot (38.0 dB at tt, 42.4 dB at ss_cold; the first
cut read 37 dB at ff_hot). The floor is set by VMID, not by the filter's nodes. Above f0 the sensor
current returns through C1 and C2 into VMID, where the mid-rail buffer shows about 1.0 kOhm at 100 MHz
at ff_hot (0.90 kOhm at tt). `make stopband` shows it with two diagnostic capacitors in a copy of the AC
bench. Holding VMID at AC ground with 10 nF to VSS brings the attenuation at 100 MHz to 62.0 dB at ff_hot,
while holding node B to VMID leaves it at 33.0 dB. A system that must reject sensor content above 50 MHz
by more than 34 dB therefore needs a pole ahead of IIN or behind the ADC's buffer. A capacitor on VMID
would also lower the floor, but the mid-rail buffer's stability has been shown only with 0.2 pF and the
top level's 60 fF of wiring on VMID.

### Input range and bias

IIN takes 0 to 50 uA into the pin and VOUT then swings 0 to -0.5 V about VMID. IBIAS takes a 10 uA reference
current into the pin from a source that can stand the pin being pulled to VDD in power-down (a PMOS mirror, as in the
benches). CLK must run while the macro wakes. Stopping it while awake only pauses the sequencer's count,
and the testbench shows that READY then rises as many clock cycles after PD fell as it would have.

## Typical curves

Each picture below was generated by rumba/plots.py from the CI run at commit f3cf88b, except the model
sweep, generated by sweep/report.py from `make sweep` at commit fe7e79f, and the layouts, generated by
layout/plot.py from `make gds`. Each says so in its corner.

Transimpedance response at the three corners (X):

![Response](plot_response.png)

Wake-up at tt with a 1 uA and a 50 uA input, each over its own settled value, and READY (X):

![Wake-up](plot_wake.png)

Spectrum of VOUT at ss_cold, the corner with the highest THD, for a 500 kHz input of 25 uA +- 25 uA (X):

![THD spectrum](plot_thd.png)

Output noise density at the three corners, from .noise (X):

![Noise density](plot_noise.png)

Q over 30 mismatch samples at each corner (X):

![Q under mismatch](plot_q_mismatch.png)

The model's f0 and Q over temperature at 3.3 V, with the transistors' beside them. The table is in "The
model over temperature and supply" (M):

![Model over temperature](model_sweep.png)

DVCC1 (100.0 x 114.5 um) and DVCC2 (80.0 x 96.3 um) as drawn:

![DVCC1 layout](dvcc1_layout.png)
![DVCC2 layout](dvcc2_layout.png)
