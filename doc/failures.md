# Design failures

Each entry is a failure met while building the circuit, with its cause and its fix. Figures are from
the schematic, in `signoff sim` runs at the corner named, unless an entry says otherwise.

## Sequencer and level shifter

- **The kit's Verilog library stops Icarus.** Compiled whole, it prints 68 "sorry: ifnone with an
  edge-sensitive path" messages. The `cosim` target now copies out only the cells the sequencer uses.
- **A smoke-bench measure found no edge.** `rise=2` on PD found nothing, because PD starts high and has
  no rising crossing at time zero, so the run was void. The bench uses `rise=last` and `fall=last`.
- **`>` in a `let` wrote a file.** In an ngspice `.control` block `>` is output redirection, so a flag
  printed the delay itself. The bench uses the `gt` operator.
- **`$isunknown` on a concatenation is wrong in Icarus 13.** It returns 1 although every bit is known.
  A single bit works, and `(^{en, pre, ready}) === 1'bx` is the dependable form for the reset test.
- **The stock power grid stopped the flow on a core sized for the logic.** The sequencer's 41 cells
  take 680 um2, but the platform's TopMetal1 and TopMetal2 straps need about 54 um of core in each
  direction (PDN-0185 on a 37 um core). The core is now 60 by 56.7 um, at 21% utilisation.
- **The clock gate's GATE pin was an unconstrained endpoint.** PD carried only a `set_max_delay`, which
  bounded the reset pins but not the gating check. PD now also has an input delay of 0 against the
  clock, and the 10 ns bound covers both.
- **The gate-level sequencer draws more than the standby budget gave the logic.** The macro's VDDD pin
  draws 1.43 uA at ff_hot with the routed sequencer as kit cells, against 0.086 uA with the sequencer
  in d_cosim, where the budget allowed 0.5 uA. In a copy of the deck with CLK held low it still draws
  1.28 uA, so leakage of the 51 cells is most of it. One flip-flop held in reset leaks 68 nA at ff_hot
  in a deck of its own, about 0.48 uA for the seven, and the running clock adds about 0.15 uA in the
  clock gate's own input stage. The macro's standby current is 2.29 uA
  against the specification's 3 uA (0.947 uA with d_cosim), so nothing was changed.

## Bias tree and DVCCs

- **DVCC2's Z phase reached -1.2 deg at ff_hot.** The loop lagged more than the small X-node capacitance
  leads. A faster PMOS mirror (8u/0.45u), the X device at L = 0.45 um and a wider input pair fixed it.
- **The bias tree took 1.6 us to start.** The filter capacitors charged from the 10 uA diodes alone, and PB
  could not move until NC existed. A 55 ns window after EN now drives one current kick into each line, and
  the PB reference branch carries 20 uA.
- **The first kicks were five times too strong.** NC went to 2.7 V and the DVCCs drew milliamperes. Each kick
  is now sized for its own line, with long channels.
- **The lines were still off when PRE fell.** Kicking the diode node left the line capacitor behind the
  bypass switch's resistance, with a slow tail after the bypass opened. NB and PB are now kicked directly.
- **IMID jumped 5.6% when PRE fell.** The bypass switch injected charge onto the small unfiltered reference
  node. A smaller switch with half-size dummies on both sides, and IMID taken from the filtered NB line,
  leave a spike of at most 1.8% for about 1 ns at ff_hot.
- **A loop bench read nonsense.** Its broken-loop copy shared the measured Z sources and the mid-rail
  return. The copy now has its own Y, mid-rail and Z terminations.
- **A probe shorted a cascode node.** SPICE names are case-insensitive, so a node named `Xn` was the node
  `xn`. It was renamed.
- **Voltage injection alone overstated the DVCC phase margins.** It read 74 deg for both loops, but at
  200 MHz the XS gate is not a high impedance next to the X node. Middlebrook's double injection (voltage
  and current) reads 34.5 deg for DVCC1 and 47.0 deg for DVCC2 in the whole circuit at tt, so the loop
  benches now use it.
- **The DVCC loops missed 60 deg of phase margin (34.5 and 47.0 deg at tt).** Three causes were found. The
  40u/0.5u input pair put 54 fF on XS, which cost about 24 deg. Four 20u/0.8u gates on G made a pole with
  the zero resistor. VMID has about 1.1 kOhm of impedance from 10 to 150 MHz, and through R2, the Z outputs
  and C2 it closes a positive path from X1 back to node B, DVCC1's own Y, which costs DVCC1 11 to 18 deg
  against an ideal VMID. Three attempts were made, each run at the three corners:
  1. A small pair with a 10u/0.45u X device gave 59.5 deg at tt. It was dropped because the X copies'
     flicker noise grows as 1/L².
  2. An 8u/1u X device at low gm/ID, a 30 uA source and a 60 fF lead capacitor on X gave 61.9, 58.8 and
     62.1 deg, but zphase spread from -1.22 to +0.53 deg, because a larger lead widens the spread.
  3. A 3.6u/0.6u X device, an 8u/0.45u pair, a 41 fF MIM lead capacitor on X (about 95 fF on X in all),
     0.38 pF and 2.6 kOhm at G in DVCC1, and the same approach in DVCC2, give 64.4, 62.2 and 64.0 deg for
     DVCC1 and 71.6, 70.2 and 73.4 deg for DVCC2 at tt, ss_cold and ff_hot, with zphase within
     -0.89 to +0.43 deg (dvcc1_loop and dvcc2_loop).
  The lead capacitor is a MIM part so that it tracks Cc over the corners. It is not compensation on X: the
  dominant pole stays at G, and the X node stays under 0.15 pF.
- **THD at ss_cold fell to -46.1 dB with the small X device (limit -45 dB).** DVCC1's X device is near the
  edge of saturation at full scale (VDS 0.352 V against 0.314 V at 78 uA). The old 20u/0.8u device gives
  -52.9 dB but costs about 10 deg of margin. The first cut kept the small device and the single-width
  cascode. The section below gives the margin work that followed.
- **A Z- output put 10 uA into node B.** The X-stage source went to three units while the Z- sink kept four.
  The sink now has as many units as the source.

## Margins before drawing

Each DVCC now carries estimated wire loads inside the cell (10 fF on G and D, 5 fF on XS and F), and the
schematic was to be closed with 3 dB of THD margin (-48 dB) and 65 deg of loop margin at every corner. The
attempts below were each run at tt, ss_cold and ff_hot, with figures in that order.

- **DVCC1's loop fell to 61.5, 59.4 and 61.2 deg with the loads in place** (dvcc1_loop, Cc 0.38 pF, Rz
  2.6 kOhm). The G wiring adds to the 40 fF behind Rz. Five attempts on Rz and Cc:
  1. Rz 3.4 kOhm: 61.8, 55.2 and 65.1 deg. The zero moved down onto the crossover at ss_cold.
  2. Cc 0.46 pF (18 um): 68.2, 64.7 and 67.9 deg, short of 65 at ss_cold.
  3. Cc 0.46 pF and Rz 2.1 kOhm: 65.7, 65.4 and 63.8 deg, short at ff_hot.
  4. Cc 0.6 pF (20 um) and Rz 2.1 kOhm: 72.0, 71.1 and 69.5 deg.
  5. Cc 0.86 pF (24 um): 82.3, 74.2 and 84.5 deg, but zphase reached -2.5 deg at ff_hot, because the slower
     loop lags the X-node lead.
  Cc 0.6 pF with Rz kept at 2.6 kOhm gave 73.8, 68.8 and 74.0 deg and was kept.
- **Q under mismatch had 0.045 to spare at ss_cold** (worst of 30 samples 0.895). The flip mirror of the Z-
  chain was enlarged, off G, in two attempts:
  1. XMfd/XMfo 16u/0.6u (twice the area): 73.2, 67.7 and 73.7 deg, sigma_Q 0.0225 and worst sample 0.901
     at ss_cold. Kept.
  2. 22u/0.9u in four fingers: 70.7, 64.3 and 72.3 deg, and zphase -2.31 deg at ff_hot, because the flip
     pole moved down towards the loop's crossover. Dropped.
- **THD at ss_cold read -46.15 dB after these changes, short of the -48 dB aim.** The X device runs out of
  drain headroom at full scale. Two attempts at the cause:
  1. The X device and its three copies at 5u/0.6u: -47.98 dB at ss_cold, and the loop fell to 67.0, 59.8
     and 70.6 deg, since the larger gates sit on G. Dropped.
  2. The four X-stage cascodes doubled to 80u/0.5u in eight fingers, which lowers their VGS and leaves the
     X device more drain voltage: -51.70, -48.40 and -54.66 dB (thd), with 70.3, 66.0 and 70.1 deg and
     about 117 fF on X (cx_ff 116.7, 123.2 and 110.2 fF). Kept. It costs DVCC1's Z phase at ff_hot, which
     reads -1.67 to -0.92 deg there, outside our own +-1 deg aim (the stretch row dvcc1_zphase), while
     q and f0 stay within their rows.
- **DVCC2's follower loop read 57.9 deg at ss_cold with the cell alone** (dvcc2_alone, R1 and the top
  level's 10 fF wire on X), against 67.8 deg in the whole circuit. The cell alone crosses over at 250 MHz
  rather than 227 MHz. Three attempts:
  1. Rz 2.1 kOhm: 54.2 deg at ss_cold.
  2. Rz 1.3 kOhm: 58.0 deg at ss_cold and 59.4 deg at tt.
  3. Cc 0.87 pF (24 um): 69.8 and 64.0 deg alone at tt and ss_cold, and 77.1, 74.1 and 79.8 deg in the
     whole circuit (dvcc2_loop), with zphase from -0.93 to +0.16 deg. Kept.

## First drawing of the DVCCs

Both DVCCs were first drawn by layout/dvcc.py and simulated as extracted (capacitance only) in every
bench, with the estimated loads out of the cells. The figures below come from `signoff sim` runs on
commit 084c056 and the CI run on commit 2e367db, as extracted unless a figure says schematic. That
drawing was replaced (see "Second drawing of the DVCCs").

- **F carried four to five times its 5 fF estimate (25.7 and 19.9 fF).** The flip-mirror node runs the full height between the PMOS
  and NMOS cascode rows, and the cascodes' own drain and source strips couple to it (5.6 fF to zfn alone).
  The flip pole moves down, and DVCC1's Z- phase at ff_hot reads -1.66 to -0.97 deg as extracted, against
  -1.67 to -0.92 deg on the schematic, so the stretch row dvcc1_zphase stays missed at ff_hot by the same
  amount. Moving the flip cascodes next to the Z- chain would shorten F, and was not tried.
- **X lost up to 2.5 fF in drawing, and each Cx was resized to give it back.** X gained the via stack to
  Cx and its Metal2 riser, and XS lost its 5 fF estimate. With the schematic's Cx the loop benches read
  cx_ff of 116.2, 123.1 and 109.1 fF for DVCC1 and 100.6, 107.7 and 93.6 fF for DVCC2 at tt, ss_cold and
  ff_hot as extracted, against 116.7, 123.2 and 110.2 fF and 103.1, 110.0 and 96.4 fF on the schematic
  with its estimates. Cx went from 5.2 to 5.25 um in DVCC1 and from 6.5 to 6.6 um in DVCC2, and the
  extracted cells then read 117.0, 124.0 and 109.8 fF and 102.6, 109.9 and 95.3 fF, within 1.1 fF of
  the schematic. DVCC2's Z phase at ff_hot moved from -0.99 to -0.97 deg (dvcc1_loop and dvcc2_loop on
  commit 2911c81).
- **DVCC1's loop lost 1.5 deg at ss_cold in drawing**: 70.2, 64.5 and 70.4 deg as extracted against 70.3,
  66.0 and 70.1 deg on the schematic (dvcc1_loop). G's 13.2 fF, 3 fF over its estimate, is the cause. The
  row's 60 deg still holds with 4.5 deg to spare. DVCC2 reads 79.8, 77.0 and 82.4 deg as extracted.

- **Noise rose by 4% at tt and 10% at ss_cold as drawn** (noise: 276.3, 287.3 and 271.3 uVrms at tt,
  ss_cold and ff_hot against 265.4, 262.2 and 267.3 on the schematic). The output is still within the
  specification's 300 uVrms. The rise comes from DVCC1 (225.5 to 237.8 uVrms of its devices at tt), and
  within it from the X device and its copies and XM3/XM4, which the common-centroid arrays draw as two
  fingers of half the width. The kit's model gives such a finger about 8% more noise than the
  full-width device (flicker 10%, channel thermal 3%), and removing every extracted capacitor left the
  total unchanged (276.3 uVrms), so the wiring is not the cause.
- **The untrimmed offset spread doubled as drawn** (offset, 30 samples at tt): sigma 14.3 mV and
  -30.5 to 27.3 mV, against 6.2 mV and -7.5 to 16.8 mV on the schematic, so one sample misses the stretch
  row's 30 mV by 0.5 mV. Splitting the same six NMOS devices into two half-width instances in the
  schematic gives sigma 13.7 mV, so the split, not the wiring, changes the spread. Q under mismatch moved
  the other way (sigma_Q 0.019, 0.018 and 0.020 at tt, ss_cold and ff_hot as extracted, worst samples
  0.920, 0.908 and 0.950). The offset is untrimmed and the row is a stretch, so nothing was changed.
- **After the Cx resize the same seeds draw a different sample set** (CI run on commit e4bd3f9): offset
  -28.8 to 36.1 mV with sigma 13.1 mV at tt, so sample 20 misses the stretch row by 6.1 mV, and Q under
  mismatch 0.942 to 1.004, 0.928 to 0.986 and 0.970 to 1.035 (sigma_Q 0.015, 0.014 and 0.016) at tt,
  ss_cold and ff_hot. Extraction numbers the devices in the order it finds them, and the extracted DVCC1
  netlists of commits 2e367db and e4bd3f9 list the same devices in a different order, so each seed falls on
  other devices. `signoff sim ... offset --corner tt --samples 30` on each of the two commits repeats its
  own CI figures (-30.5 to 27.3 mV and -28.8 to 36.1 mV). The devices and their mismatch are the same;
  the offset stays an untrimmed stretch row and was not changed.

## Crossings

- **READY rose 0.39 us before VOUT had settled at ss, 3.0 V, 125 C with slow passives** (the slow-filter
  crossing, 1 uA input, wake). The wake bench took VOUT's final value at 5 us, before a slow tail had died,
  and in a 12 us record the same case read -0.60 us. The PB line had not met its diode node pb0 when PRE
  fell (0.85 mV apart, after the start-up kick overshot by 28 mV), and the bypass switch's release added
  about as much again. That 1.6 mV then decayed through the PB filter, with a time constant near 1.3 us,
  into a 0.1 mV tail on VOUT, which is the whole 1% band at 1 uA. Three attempts, each in a 12 us record:
  1. The PB filter resistor halved (200 squares of rhigh): -0.48 us at the crossing.
  2. The PB side's dummy switch at full size (1.5u) to cancel the release charge: +0.147 us at the
     crossing, but -0.124 us at ff_hot and -0.092 us at fast devices with slow passives, since the charge
     split moves with the corner. At 1.1u the crossing read -0.192 us. At 1.3u the crossing and ff_hot
     read 0.143 and 0.164 us, and the other corners were not run, since a size between two misses would
     hang on the charge split at each corner.
  3. The bypass switch doubled to 3u/0.5u with both dummies at half its size: PB tracks pb0 with half the
     time constant during precharge, and the margin is at least 0.143 us at the three corners and the six
     crossings. Kept.
  The wake bench now runs to 10 us, and the crossing is a row of its own (ready_margin_hot, ss_cold at
  125 C).
  The wider switch releases more charge onto PB at tt, so the bias start-up bench now sees the PB and
  DVCC1 supply currents leave their 2% band for an instant at the PRE edge, and reads 0.301 us at every
  corner, where the narrower switch gave 0.158 us at tt. The specification allows 0.5 us.

- **READY rose 0.130 us before VOUT had settled at ss, 3.0 V, 125 C with slow passives** (wake at the
  slow_filter crossing, 1 uA input, on commit d5609b0 with the quieter DVCCs and the supply-order
  shifters), where the second-last design read +0.123 us. PRE's release leaves PB about 0.9 mV off its
  final level, which settles through the PB filter in about 1.3 us. DVCC2's Z- output cancels its
  quiescent current on PB while its X stage takes it from NB, so node A drifts by about 3.8 times the
  PB error, and C1's current during that drift shows at VOUT. Its peak, 0.095 mV at 1.15 us after PD
  falls, sits right at the 1 uA case's band, so small changes of the release charge (the level
  shifters' new edges here) move the margin by a quarter of a microsecond. Three attempts, each at that
  crossing:
  1. The PB bypass switch at 6 um with 3 um dummies: -0.204 us, since the wider switch releases more
     charge.
  2. The switch at 4.5 um with 2.25 um dummies: -0.134 us.
  3. The settle count from 6 to 8 cycles, so that READY rises 0.2 us later: +0.070 us at the
     crossing, and 0.345, 0.418 and 0.485 us at ss_cold, tt and ff_hot (wake). Kept. The counter takes
     a fourth flip-flop, and the standby current at ff_hot reads 2.40 uA against 2.34 (standby).
  The testbench now checks the sequencer as the macro builds it, with its own counts in the cycle
  model, so that a change of the default counts is seen.

## Noise at the hot end

The noise row now runs at -40, 27 and 125 C at every corner. On the first drawing it read 308.2 uVrms
at ss_cold and 125 C (noise, commit 181c8b5, DVCCs extracted), and DVCC1's X device and its three
copies gave about 206 uVrms of it, 60 to 85% flicker. The sizing below ran on the schematic, with
estimated loads back inside both DVCCs (10 fF on G and D, 5 fF on XS and F), at ss_cold and 125 C
unless stated. The X arrays and DVCC1's XM3/XM4 were first written with ng=2, as the layout draws them,
which moved the schematic from 303.6 to 307.5 uVrms, next to the drawing's 308.2. Attempts:

1. **The X devices at 3.6 um with a longer L.** 3.6/1.2 um gave 260.9 uVrms and 3.6/2.4 um 248.1, but
   THD at ss_cold fell to -43.4 and -38.5 dB (5/1.7 um: 254.4 uVrms and -42.9 dB). At full scale the
   3.6/1.2 um device has 0.377 V of VDS against a saturation voltage of 0.507 V, and its drain voltage is
   set by NC, which every NMOS cascode shares. A smaller Cc did not help, so loop gain was not the
   cause. The X device keeps W/L 6 instead.
2. **W/L 6 at three lengths.** 6/1.0 um: 272.4 uVrms and -48.6 dB. 7.2/1.2 um: 266.8 uVrms and -49.2 dB.
   6/1.2 um: 265.2 uVrms and -47.6 dB. With 7.2/1.2 um DVCC1's loop fell to 67.1, 64.1 and 66.4 deg at
   tt, ss_cold and ff_hot, because the four gates put about 85 fF more on G. 7.2/1.2 um was kept.
3. **XM3/XM4 longer.** 5/0.9 um took 3.8 uVrms off and dropped DVCC1's loop to 57.0 deg at ss_cold,
   since the mirror pole moved down. Dropped.
4. **DVCC2's X array.** 15/0.9 um took 3 uVrms off and gave the cell alone 5 deg more at ss_cold. At
   15/1.35 and 15/1.8 um the noise did not fall further (its PMOS devices give little flicker at 125 C),
   while the follower slowed to 45 MHz at ff_hot and zphase reached -2.9 and -4.1 deg. 15/0.9 um was
   kept.
5. **DVCC1's Rz, Cc and Cx**, nine combinations (dvcc1_loop and the cell alone at the three corners).
   With Cx fixed, zphase follows Cc alone, and a lower Rz helps ss_cold and costs ff_hot. Rz 2.2 kOhm
   (17 um) and Cc 0.73 pF (22 um) gave 69.3, 66.9 and 67.8 deg and were kept.
6. **A wider input pair in DVCC1** raised zphase by 0.4 to 0.9 deg and cost 7 to 12 deg at ss_cold.
   Dropped, as were a shorter X array (1 to 2 deg for 2.5 to 6 uVrms), a smaller flip mirror in DVCC1
   (no change in the Z- phase) and a longer flip mirror in DVCC2 (1.6 uVrms for 0.2 deg of zphase).
7. **DVCC2's compensation.** Cc under 24 um lost the cell alone's margin at ss_cold, and no Rz won it
   back. Cc stays, and Cx went from 6.6 to 8 um, which centres zphase at tt and ss_cold.

At the kept sizes the schematic read 264.3 uVrms at the worst of the nine points (47862c5). At that
point, in uVrms added as a root sum of squares:

| Group | 3.6/0.6 um X devices | 7.2/1.2 um X devices |
|---|---|---|
| DVCC1 X device and copies | 206.3 | 144.7 |
| DVCC1 PMOS sources of X and Z+ | 98.0 | 98.8 |
| DVCC1 flip mirror | 74.4 | 75.7 |
| DVCC1 XM3/XM4 | 67.9 | 70.9 |
| DVCC1 input pair and Z- sink | 47.3, 38.1 | 48.0, 38.7 |
| DVCC2, whole | 134.3 | 127.7 |
| R1, R2, R3 | 73.2 | 73.8 |
| bias cell, filter resistors mostly | 51.8 | 52.3 |
| total | 303.6 | 264.3 |

What is left of DVCC1's X array is 34% flicker, the rest channel noise set by the device's gm, so a
still longer L at W/L 6 buys little more.

- **zphase misses our own +-1 deg at ff_hot for both cells and at tt for DVCC1's Z- output.** Every knob
  tried (Cc, Cx, Rz, the pair's width, the X array's length) trades about 0.1 deg of zphase for a degree
  of loop margin, and DVCC1's margin at ss_cold is the limit. DVCC1's three outputs span 2.2 deg over
  the corners, so they cannot all lie within 1 deg of zero with this X array. The rows are stretch rows,
  and Q stays within 0.93 to 1.05 under mismatch at every corner (CI run on 5c70012).

## Second drawing of the DVCCs

Both DVCCs were drawn again with the new sizes and with the layout review's findings: no Metal3 over any
transistor (17.2 and 11.8 um2 before), dummies at both ends of XM3/XM4 and of the flip mirrors, the
input pair in a guard ring of its own, X and XS at least 14.6 um (DVCC1) and 9.3 um (DVCC2) from a Z
output on Metal1, every port on the cell's edge, and Cc, Cx and Rz inside the bands.

- **The planted layout fault no longer applied** to the new script ("1 out of 1 hunk FAILED" in
  `signoff run signoff/dvcc1.toml`). It was written again: it leaves out the Via1 from the G track to
  Rz, and LVS reports G split in two.
- **Pins on the right edge broke three Metal2 rules** (M2.c1, M2.d, Pin.f_M2) where Y and XS stepped
  down under the X riser and reached the edge after 0.22 um. The edge now lies 1.8 um past the riser.
- **XS carried 5.5 and 5.8 fF, 3.2 and 3.5 fF of it to Y**, because the two ran side by side to the right
  edge. Y now leaves on the left.
- **G rose to 15.7 and 15.1 fF**, 3.0 fF of it to D in DVCC1, where the G and D risers ran 1.2 um apart
  over 25 um. Four attempts, each extracted: risers 2.4 um apart (14.8 and 14.7 fF), the tail track
  between G and D (14.7 and 14.8, kept), risers 3.6 um apart (no gain), and the pair's drains turned to
  the well edge, which shortens both risers (13.9 and 14.5 fF with the old sizes, kept).
- **In DVCC2, G had 0.7 fF to Cc's bottom plate** over the G end of Rz. The plate now stops 1 um short.
- **DVCC1's Rz lay inside the n-well of its p band**, so Magic's flat extraction put its body on VDD
  where the schematic puts it on VSS. The lvs check compares rppd by its two ends only and passed. A body
  check of our own (`make rules`) reported it, and the n-well is now cut away 1.3 um around Rz, which
  lies over the substrate as its schematic says. DVCC2's Rz lies in an n band and always matched. With
  the cut well, dvcc1_loop read the same zphase (-1.456 and -2.451 deg) and phase margin (68.25 and
  66.93 deg) at tt and ff_hot as in the CI run on 7ad3bbc (`signoff sim` at each corner, outside CI).
- **The first place for Cx left a 5.5 um strip that held only Cx.** Cx now lies over the guard ring's
  edge and the X riser.
- **X came out 2 to 3 fF under its schematic total**, since its tracks are shorter. With the schematic's
  Cx, dvcc1_loop read cx_ff of 111.4, 118.3 and 104.9 fF and dvcc2_loop 133.0, 143.4 and 122.9 fF at tt,
  ss_cold and ff_hot, against 114.4, 120.9 and 108.2 fF and 135.4, 145.3 and 125.6 fF on the schematic
  with its loads. Cx went from 5.25 to 5.45 um in DVCC1 and from 8 to 8.1 um in DVCC2, and the extracted
  cells then read 114.6, 121.8 and 107.8 fF and 135.5, 146.1 and 125.1 fF, within 1 fF.

Extracted net capacitance of the second drawing with the final sizes, every capacitor on the net
(`signoff extract`), against the estimates that the schematic carried:

| Net | DVCC1 (fF) | DVCC2 (fF) | estimate (fF) |
|---|---|---|---|
| G | 18.6 | 14.9 | 10 |
| D | 8.7 | 9.6 | 10 |
| X, wiring | 18.1 | 12.5 | |
| XS | 2.6 | 2.9 | 5 |
| F | 26.0 | 18.0 | 5 |

G holds more than its estimate, since the four longer gates of DVCC1's X array spread over a wider
array. The extracted DVCC1 loop reads about 1 deg under the schematic with its estimates (68.2, 65.8
and 66.9 deg against 69.3, 66.9 and 67.8 at tt, ss_cold and ff_hot).

## Supply order

- **VDD up with VDDD at 0 V drew 1.35 mA** (supply bench at tt, with the level shifters' new inputs wired
  so that they never hold). Both pull-downs of each shifter are off, EN is undefined and the bias kick
  never ends. A VDDD-good detector on VDD (cells/vgood.spice) now cuts the shifters' input pull-downs
  and pulls each latch to the power-down state while VDDD is low: 0.51 uA at tt.
- **After a VDDD dropout with PD low, READY came back 7.76 us before VOUT settled** (supply bench at tt,
  the sequencer reset by PD alone). The Icarus model kept READY and EN through the dropout, as real
  flip-flops can come back in any state. The sequencer now resets while VDDD_OK is low as while PD is
  high: +0.233 us.
- **Hysteresis from a second leak switched by GOOD released within 0.1 V of VDDD's 1.08 V minimum at
  ss_cold** on 100 us ramps, because the long leak runs in triode at the trip point and D trails the ramp.
  The second leak was dropped.
- **GOOD followed VDD to 1.6 to 1.8 V while VDDD was absent** during a 10 us VDD ramp, since the leak is
  too weak below about 2 V. A 40 fF MIM capacitor from D to VDD keeps GOOD under 11 mV. It slows the
  detection after a 0.5 us VDDD fall from 0.3 to about 0.9 us.
- **A 0.3 by 10 um sense device held the shifters down to 0.62 V at ff_hot.** It went to 12 um, which
  raises every threshold by about 25 mV.
- **On 100 us ramps the thresholds missed our own rows at two crossings**: release at 1.012 V at
  slow_devices and hold at 0.579 V at fast_hot_low (lshift bench). About 40 mV of each was D's lag on the
  ramp. The rows read the thresholds on 1 ms ramps, where these crossings give 0.979 and 0.618 V. The
  remaining spread of about 0.36 V comes from the hv NMOS threshold over temperature and from the leak,
  whose drive is VDD minus VDDD. The detector's threshold under mismatch was not run.
- **The supply bench's post stopped on "time must rise"** at ss_cold: two time points of the 117 us
  record agreed to the 11 digits that wrdata writes by default. The configuration now sets numdgt to 15.
- **Operating points failed under mismatch** (CI on 6ded1ad: q_mismatch at ss_cold, sample 11,
  "Transient op failed"). D was a weak node: a 0.3 by 12 um sense device against a 0.15 by 160 um leak,
  with the MIM capacitor's plate resistor of about 55 mOhm on D, stalled gmin and source stepping in
  some samples. Tried without success: a nodeset on VDDD_OK (broke the DVCC1 loop bench at ss_cold),
  the level shifter's series switches in the other order, an output-gated shifter (more samples failed),
  and solver options. The fix: sense device 1.2 by 12 um, leak 0.3 by 80 um, and the capacitor turned
  so that its plate resistor sits on VDD. All 90 ac and 30 offset samples then converge (the ac and
  offset benches at each locked corner, run outside CI before the commit); 3 of them still need
  ngspice's transient fallback, which the sign-off notes. The thresholds stay inside their rows: release
  at most 0.924 V and hold at least 0.615 V over the corners and crossings (lshift bench).

## Supply monitor

The supply monitor (cells/monitor.spice) was designed on its own benches, monitor_trip and monitor, run by
`signoff sim` at tt, ss_cold and ff_hot. Figures below are from those runs on the schematic unless an
entry says otherwise.

- **A VDD sense built on a multiple of a threshold voltage spread too far.** VDD/3 from a PMOS diode
  divider on an NMOS sense device against a long PMOS leak released at 2.08 V at ss_cold and 0.99 V at
  ff_hot, a ratio of 2.1. Three attempts were made, each with DC sweeps at the three corners:
  1. the sense device from 0.3 by 3 um to 0.3 by 120 um, with a single or a double leak and a VDD/2 or
     VDD/3 tap: ratios from 1.78 to 2.22 at 113 to 204 nA, 1.54 to 1.64 only at 0.74 to 0.83 uA;
  2. a strong leak while the sense is not released and a weak one after, so that the standby current is
     the weak one: the hold at the weak leak read 1.04 to 1.22 V at ff_hot, under the 1.5 V row;
  3. a comparator that sets VDD/2 against VDDD itself, with a four-series NMOS tail from VDDD. This one
     was kept: the thresholds follow VDDD, which the corners pair with VDD, and the release reads 2.22,
     2.45 and 2.68 V at ss_cold, tt and ff_hot.
- **A four-diode divider was dead at ss_cold.** At 2.1 V each diode saw 0.53 V, so its current fell to
  femtoamperes and the tap sat at 0.36 of VDD, held only by capacitances; the release read 2.61 V instead
  of 2.16. The divider is now two diodes of two 80 um devices each, which conduct at 1.1 V and -40 C.
- **ngspice stopped on a time step too small as the sense switched or VDD came back from the dip.** Four
  causes were found by removing one part of the cell at a time:
  - 24 fF MIM parts on the weak nodes (their 55 mOhm plate resistor leaves a femtosecond pole), taken out;
  - a chain of four long PMOS devices for the release delay, whose inner nodes floated while the chain was
    off, now one 0.3 by 200 um device;
  - the tap source's rppd resistors, first on the switch side, where they floated while the switches
    were open, and then on the supply side, where one mismatch sample in 90 still stopped as the
    switches turned off. The source is now the two switches alone, about 50 kOhm each. Their midpoint
    follows the PMOS against the NMOS, so the tap still moves by -1.9, +363 and -117 mV at tt, ss_cold and
    ff_hot after the one-shot (tap_step_mv, monitor bench), which the divider settles within the release
    delay (about four of its time constants at ss_cold);
  - the hysteresis switch in series with a second input device of the comparator, whose middle node
    floated while open. It failed in 3 of 30 mismatch samples at tt and 10 of 30 at ss_cold. The
    hysteresis now comes from a switch across half of the divider's upper diode. That still stopped one
    sample in 90 as the hold engaged (ff_hot sample 5 with a gate capacitor on the sense's output, tt
    sample 7 without it), and the tap now has 96 fF to each rail, a capacitive divider that holds it at
    VDD/2 while the switch moves and on fast VDD edges.
- **The whole circuit's operating point did not converge with the monitor in the top level.** The ac
  bench at tt stopped with gmin stepping, source stepping and the transient fallback all failing, while
  the same deck with the VDDD-good detector converges at once. With the monitor present but not
  connected, the deck converges too. Connecting only its TAP port, or only its GOOD and GOODB outputs to
  the level shifters, is enough to break it. Removing one part at a time showed that the release delay,
  the tap charge and the VDD sense each break it on their own, the VDDD sense with the fast path does
  not. Nodesets on the monitor's nodes and solver options (itl1, gminsteps, srcsteps) did not help. With
  the cell as committed, gmin stepping fails in every such variant, and ngspice's transient fallback
  reaches GOOD high only once one of the three parts is taken out. The macro therefore still uses the
  VDDD-good detector, and the monitor is held to its rows on its own benches; signoff/pending lists the
  rest.
- **The monitor bench stops at tt once the tap carries the macro's load.** With the hold cell in its
  power-down state and the bench's sensor and ADC fixture added to the mid-rail divider on the tap, ngspice
  stopped on a time step too small 0.5 us after the VDD sense released at tt (one run each at the three
  corners, the other two ran). Without the fixture it ran, and without the tap source it still stopped, so
  the release event itself is marginal, as in the whole circuit. The committed bench loads the tap with
  the mid-rail cell alone, so its tap_step_mv leaves VMID's capacitance out.
- **The supply-order cases with PD low cost too much CPU for CI.** Five cases (VDDD 20 us before VDD, a
  20 us VDD dropout, a 0.2 us dip to 1.0 V, 100 us VDD and VDDD ramps), each with a 1 uA and a 50 uA
  macro, were run once at tt while an earlier version of the monitor was in the top level. The first
  four read READY margins of 0.422, 0.422, 0.422 and 0.425 us, and READY fell 11.7 ns into the dip. Each
  ran at 9.5 to 10.7 s of CPU per microsecond per macro, and GOOD's release delay makes the records 43
  to 128 us long, about two CPU hours per corner for the five. The same dip case on the VDDD-good
  detector never drops READY, and its 100 us VDDD ramp reads -4.88 us: READY rises at a VDDD of 0.83 V
  while the 1 uA output is still 1.3 mV from its final value. These cases wait for the monitor in the
  macro and for shorter records.

## ADC load

- **With the ADC's 0.2 pF from VOUT to VSS instead of across VOUT and VMID, READY rose 0.145 us before
  VOUT settled** at ss, 3.0 V, 125 C with slow passives at 1 uA (wake, `--at temp=125`, one run outside
  CI on commit 2d51ad7, whose fixture had the load to VSS), against +0.123 us with the load across the
  two inputs in the same tree. VMID
  still moves after the wake, and a load to VSS turns that movement into an error of VOUT - VMID that
  the 0.1 mV band of a 1 uA input sees. The benches keep the load across VOUT and VMID, as the ADC's
  differential input presents it, and the datasheet says so.

## Mid-rail and hold

- **The tap took 188 us to settle after supply-up.** In power-down the hold block ties VMID to the tap, and
  the 4 pF Miller capacitor on the clamped gate loaded the 2.4 MOhm tap. A series switch now floats its
  lower plate while EN is low, which also keeps its charge between wakes.
- **The tap filter cannot meet both its noise and its settling aims.** The divider's 1.6 MOhm source
  resistance is fixed by the 4,400-square minimum, and a pole low enough for 20 uV of VMID noise takes over
  70 us to settle. The tap has 1.35 pF (54 us at ss_cold), and VMID carries 71 to 89 uVrms of its own. That
  noise is common to every return of the filter, and the output noise stays within its limit (noise bench).
- **The buffer's start-up kicked the tap by 270 mV.** At the first wake the 72 um input pair coupled the
  buffer's start-up swing (VMID from 1.05 V to 2.22 V) into the 1.35 pF tap, which then decayed with the
  tap's 3 us time constant. VMID and node A drifted with it, and the sensor's 10 MOhm turned the drift into
  a 0.15 mV tail at VOUT, so a 1 uA input settled 1.81 us after PD fell, 0.79 us after READY (wake at tt).
  The input pair is now 16u/0.5u, and both inputs settle in 0.79 us at tt.

- **READY rose up to 0.42 us before VOUT had settled on a wake that followed a power-down while awake.**
  At ss, 3.0 V, 125 C with slow passives and a 1 uA input, the second_wake bench as first written (added
  to commit 34dcfd2) read -0.417 us after a 20 ns PD pulse and -0.213 us after 3 us of power-down, against
  +0.070 us for the first wake in the CI run on 960613f. When PD rose, the precharge switches tied nodes
  A, B, VOUT and VMID to the tap at once, while the bias lines were still dying. In a probe of the whole
  circuit at that crossing the NMOS lines fell within about 5 ns and the PMOS lines within 10 to 15 ns, so
  every DVCC output pushed charge into the shorted nodes, 0.38 pC in all. The tap took 0.24 pC of it and
  ended 140 mV high, and it returns only through the divider, with a time constant near 4 us at that
  crossing, so the next wake built VMID from a tap still off its level. The wake and supply benches had
  started every wake from a settled tap, and the PD pulses of the sequencer's testbench have no analog
  side. Three attempts, each in a probe of the whole circuit at that crossing:
  1. The PB and PC pull-ups of the bias cell (XMoff7, XMoff8) at 8 um: the tap still ended about 60 mV
     high, since EN falls about 4 ns after ENB rises and every output still pushed 30 to 57 fC.
  2. In addition the NB and NC pull-downs at 4 um: 80 mV, worse, since the NMOS side then stopped
     earlier still.
  3. An equalizer in the hold cell. A timer started by EN's fall (0.5 to 1.5 us over the corners) keeps
     the tap apart from VMID, and meanwhile a 100 kOhm rhigh divider, switched onto VMID, holds the
     shorted nodes at mid-rail with a time constant of 41 to 86 ns, so the tap never takes that charge.
     Kept.
  A first cut drove a single tap switch from a NOR of EN and the timer. It opened faster at a wake than
  the old switch and kicked the tap by 10.6 mV against 5.0 mV, which took the first wake's margin at the
  crossing from 0.077 to 0.055 us in a probe. The old switch, with its own drive, now sits in series with
  a small switch on the tap's side that closes only once the timer has run. In the CI run on 7ad3bbc the
  first wake reads 0.066 us at the crossing (wake), and the second_wake bench reads 0.420, 0.347 and 0.485
  us at tt, ss_cold and ff_hot and 0.061 us at the crossing. Runs of the same bench outside CI at the
  crossing, with the 3 us power-down changed to 0.1, 0.3, 1, 1.5, 2 and 10 us, read 0.077, 0.072, 0.069,
  0.075, 0.071 and 0.060 us at 1 uA, and a 100 ns pulse during the first wake's settle count 0.050 us
  (signoff sim on commit 7ad3bbc with only the PD and CLK waveforms changed, and the record lengthened so
  that each wake is read for 9 us). The bench stops CLK outside the wakes, as the supply bench does, which
  halved its run time.
- **The second_wake bench first read each later wake for 6 us**, 3 us less than the wake bench reads the
  first. At the crossing the window ended while VMID was still drifting, so the 1 uA output's settled
  value moved with it. The bench read 0.321 us there, and 0.322 us after 1.5 to 10 us of power-down, where
  9 us reads 0.061 and 0.060 to 0.075 us (signoff sim on 257cd37 and 7ad3bbc). Each later wake is now read
  for about 9 us.

## Model

The model's f0 met the 3% row at its first run at every corner, so no attempt at it failed. The failures
below were met while building the model bench.

- **The model read 335 uVrms of output noise at tt, against 276 uVrms from the noise bench.** Both come
  from the extracted DVCCs, the first from an uncommitted version of the model bench. Each Z
  output's noise went into the model as its own, but the X device and its PMOS source sit inside the
  follower loop, so every Z output copies their noise. Z1+ (into node A) and Z2+ (into VOUT) reach the
  output with opposite signs in the passband, and the transistors cancel that part. The bench now also
  runs .noise on the sum of Z1+ and Z2+, takes the noise they share as a noise current at X, and the
  model reads 287 uVrms (model bench at tt on commit 043cc5c).
- **A .spiceinit in the bench's own folder hid signoff's.** ngspice read ours first, the OSDI models were
  never loaded, and every rppd failed with "Unable to find definition of model". The bench writes none,
  and signoff's (which also sets num_threads=1) is used.
- **wrdata wrote one column where two currents were asked for.** `wrdata file -i(va) -i(vb)` is read as
  the one expression -i(va) - i(vb). The decks write each current with its own sign, and the script
  negates it.
- **The first known-answer tests of the fits passed a capacitance 5 fF off.** pytest.approx adds an
  absolute tolerance of 1e-12, which is larger than any capacitance here. Every comparison in the model's
  tests now sets abs=0.

## Benches

- **The operating point of the power-down state did not converge with the sequencer in d_cosim.**
  Gmin and source stepping failed on the floating nodes of the powered-down filter. The configuration sets
  `rshunt=1e12`, which adds at most a few nanoamperes of supply current.
- **The operating point started from a state the macro never has.** Every d_cosim output is 0 at time zero,
  so the analog blocks started with PRE low and EN low, and the following reset dumped charge into the tap.
  PRE now leaves the d_cosim model through the kit's inverter cell, as it leaves the synthesised sequencer,
  so the starting point is the power-down state.
- **The start-up window that ended at PRE could not fail its row.** With PRE released 300 ns after EN,
  as the sequencer does, a branch that had not settled by PRE still read at most 0.3 us against the
  row's 0.5 us. The bench now releases PRE 600 ns after EN, past the limit, so that an unsettled branch
  reads over it; the figure at tt stayed 0.155 us (startup bench at tt, outside CI), and the step at
  PRE's release moved from 3.33 to 3.35%.
- **The offset row lost one mismatch sample once it ran at every corner** (CI on c26c4ed, ss_cold
  sample 13, "Transient op failed"). It is a stretch row and gates nothing; the sample is left as it is.

## Operating point of the whole circuit

- **An ac sample found no operating point** in the CI run on b938af7 (ss_cold sample 19): Newton, gmin
  and source stepping failed, and ngspice's transient fallback stopped on "timestep too small". So
  q_mismatch held 89 of 90 values and the whole circuit read SIGNOFF FAIL. The run on 7ad3bbc had
  solved every sample, four of them only through the transient fallback. The extracted DVCC1 with Rz's
  body on VSS, whose figures moved by less than 1e-6, only changed which samples fail.
- **The failing samples move with every change of the solver's path.** Each of these, tried on the 30
  ac samples at ss_cold (`signoff sim`, outside CI), left one to five others without an operating
  point: the filter's nodes started at mid-rail, KLU alone, the logic nodes started at their awake
  levels, a finer gmin stepping, noopiter, and a looser reltol.
- **Where it stalls.** On ss_cold sample 18, dynamic gmin stepping stalled at 1.6 uS per node. In op
  runs with every node shunted by 0.6 and then 0.64 MOhm, the level shifters' outputs flip between the
  two. In a trial that was not kept, a sense device ten times wider in the VDDD-good detector let 11 of
  12 such samples converge directly; its sense node, near the detector's trip at 1.08 V and -40 C, is
  held only weakly.
- **The transient fallback is no operating point.** It stops after 10 us. On three offset samples at
  ss_cold it read up to 0.2 mV from the figure of the converged operating point (sample 27: 10.561
  against 10.759 mV), and with a 1 us supply ramp it read -0.83 mV there.
- **Mended** in the ac and offset benches, which run the mismatch samples: Newton starts at the awake
  operating point of the run's corner, each node's value at tt, ss_cold and ff_hot chosen by VDD
  (benches/awake_start.inc, from `make awake-start`). Nodes that only an extraction names are left
  out, since a planted fault runs that cell as its schematic, and ngspice refuses a .nodeset on a
  missing node; the first CI run with the start failed that way. A start at the tt operating point alone, with
  nodes written against VDD, VDD/2 or VDDD, still left one ac sample without an operating point
  (ss_cold sample 27), and with KLU one ac and four offset samples reached it only through the
  transient fallback, one ac sample 4% off. With the start of each corner, every run of the two
  benches at the three corners converged by Newton or gmin stepping, none through the fallback
  (`signoff sim` at each corner, outside CI). Against the CI run on b938af7 the ac response moved by
  at most 4e-6 of itself, and the three offset samples that had taken the fallback moved by 0.19 to
  0.20 mV to their converged figures. The other awake benches keep the 0 V start. A later netlist may
  leave a sample without an operating point again; the start is then written again first.
