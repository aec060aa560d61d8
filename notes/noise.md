# Noise of the DVCCs

The noise row failed on the drawn DVCCs at ss_cold and 125 C (308.2 uVrms against 300). Most of it came
from DVCC1's X device and its three copies, as flicker. Both X arrays are now longer, the compensation of
both cells is set again, and the schematic closes at 264.3 uVrms at the worst of the nine points. Every
figure below comes from `signoff sim ... --schematic` with the estimated wire loads inside both DVCCs
(10 fF on G and D, 5 fF on XS and F), run at the corner and temperature named.

## What changed

| Device | Before | Now | Why |
|---|---|---|---|
| DVCC1 XMx, XMz1, XMz2, XMzf | 3.6/0.6 um, one finger | 7.2/1.2 um, two fingers | flicker goes as 1/L², W/L 6 keeps the drain headroom |
| DVCC1 XM3, XM4 | 5/0.45 um, one finger | 5/0.45 um, two fingers | written as the layout draws them |
| DVCC1 Rz | 20 um (2.6 kOhm) | 17 um (2.2 kOhm) | phase margin at ss_cold |
| DVCC1 Cc | 20 um square (0.6 pF) | 22 um square (0.73 pF) | phase margin with the larger gates on G |
| DVCC2 XMx, XMzf | 15/0.45 um | 15/0.9 um | flicker and channel noise, margin of the cell alone |
| DVCC2 Cx | 6.6 um square | 8 um square | lead for the slower follower |

The X arrays and DVCC1's XM3/XM4 were one finger each in the schematic while the layout draws each as
two units of one finger. With the X arrays written with ng=2, the schematic gives 307.5 uVrms at ss_cold
and 125 C (from 303.6 with one finger), where the old drawing gives 308.2 as extracted (noise at ss_cold,
125 C, on a copy of commit 181c8b5 with its build/gds). The schematic now predicts the drawn noise, which
agrees with the finger split that the "Drawn DVCCs" section of the design failures found. The layout
script already draws these devices in two units.

The bias lines, their filters and every other cell are unchanged. The comments of both DVCCs and of the
bias cell were cut down to labels.

## Results

Commit 47862c5, schematic, estimated loads in both DVCCs.

| Figure | Aim | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| noise at -40 C | 270 uVrms | 207.2 | 218.4 | 194.8 | noise |
| noise at 27 C | 270 uVrms | 227.7 | 239.7 | 214.6 | noise |
| noise at 125 C | 270 uVrms | 252.3 | 264.3 | 239.4 | noise |
| bias lines' share at 125 C | | 51.1 | 52.3 | 50.7 | noise (vn_bias_uvrms) |
| THD | -48 dB | -53.33 | -49.11 | -56.60 | thd |
| DVCC1 phase margin, in circuit | 65 deg | 69.3 (118 MHz) | 66.9 (148 MHz) | 67.8 (85 MHz) | dvcc1_loop |
| DVCC2 phase margin, in circuit | 65 deg | 74.5 (99 MHz) | 72.9 (121 MHz) | 76.0 (74 MHz) | dvcc2_loop |
| DVCC1 phase margin, cell alone | 65 deg | 83.3 | 79.8 | 85.3 | dvcc1.toml alone |
| DVCC2 phase margin, cell alone | 65 deg | 70.6 | 67.0 | 74.4 | dvcc2.toml alone |
| DVCC1 zphase, Z1+, Z2+, Z- | +-1 deg | -0.86, -0.92, -1.52 | -0.32, -0.39, -0.93 | -1.76, -1.81, -2.50 | dvcc1_loop |
| DVCC2 zphase | +-1 deg | -0.49 | +0.21 | -1.55 | dvcc2_loop |
| X-node capacitance, DVCC1 and DVCC2 | under 150 fF | 114.4, 135.4 | 120.9, 145.3 | 108.2, 125.6 | loops (cx_ff) |
| Q | 0.85 to 1.15 | 0.966 | 0.941 | 1.012 | ac |
| Q, 30 mismatch samples | 0.85 to 1.15 | 0.934 to 0.999 | 0.913 to 0.972 | 0.972 to 1.048 | ac |
| sigma of Q | | 0.018 | 0.016 | 0.020 | ac |
| f0 | 3.582 to 4.378 MHz at tt | 3.792 | 3.161 | 4.604 | ac |
| passband gain | 9.5 to 10.5 kOhm at tt | 9.937 | 10.788 | 9.140 | ac |
| wake-up | 2 us (1 us stretch) | 0.805 | 0.878 | 0.738 | wake |
| READY after VOUT settled | 0 us | 0.220 | 0.148 | 0.287 | wake |
| active current | 1.2 mA at tt | 0.749 | 0.740 | 0.757 | wake |
| bias start-up | 0.5 us | 0.301 | 0.301 | 0.301 | startup |

The in-circuit phase margin is read at the first falling crossing, and the printed crossing frequency
(in parentheses) is the follower's in every case. It now lies at 74 to 148 MHz, lower than before
(117 to 215 MHz), because the X devices have less gm for their current and more gate capacitance on G.

Also run on the same commit: THD at the slow_filter crossing reads -52.34 dB (crossings.toml). The READY
margin at ss_cold and 125 C (ready_margin_hot) reads 0.127 us. Standby current at ff_hot reads 2.29 uA.
The model bench reads an f0 error of 0.25, 0.44 and 0.28%. The untrimmed offset under 30 samples at tt
reads -3.0 to 9.0 mV. The full-scale point of dvcc1_loop (95 uA in the X stage) gives DVCC1's X device
a VDS of 0.377 V against a saturation voltage of 0.382 V at ss_cold, where the old device had 0.377 V
against 0.338 V. At the THD input's peak (about 80 uA) it is still saturated.

The third pole of the response (fp_mhz) moved from 40.4 to 33.8 MHz at tt and from 32.2 to 25.4 MHz at
ff_hot. No row reads it, but the stopband record outside CI will move with it.

### Noise at the worst point

ss_cold at 125 C, uVrms, devices added as a root sum of squares. The flicker share is of the group's power.

| Block and group | Before (85f3ced) | Now (47862c5) | Flicker share now |
|---|---|---|---|
| DVCC1 X device and copies | 206.3 | 144.7 | 34% |
| DVCC1 PMOS sources of X and Z+ | 98.0 | 98.8 | 1% |
| DVCC1 flip mirror | 74.4 | 75.7 | 8% |
| DVCC1 XM3/XM4 | 67.9 | 70.9 | 44% |
| DVCC1 input pair | 47.3 | 48.0 | 11% |
| DVCC1 Z- sink | 38.1 | 38.7 | 6% |
| DVCC1, whole | 257.0 | 212.9 | |
| DVCC2 X device and copy | 80.4 | 65.8 | 5% |
| DVCC2 flip mirror | 85.8 | 87.3 | 26% |
| DVCC2 Z- source and X sink | 38.6, 37.8 | 39.3, 38.3 | |
| DVCC2, whole | 134.3 | 127.7 | |
| R1, R2, R3 | 73.2 | 73.8 | |
| bias cell (NB and PB filter resistors 38.6 and 32.8) | 51.8 | 52.3 | |
| mid-rail, hold, level shifters, bench | 5 | 5 | |
| total | 303.6 | 264.3 | |

The "before" column is the schematic with the loads and one-finger X devices. Within DVCC1's X array
the Z2+ copy, flat into R3, gives 89.8 uVrms, the X device 72.2, the Z1+ copy 71.6 and the Z- copy 50.3.
What is left of the X array is mostly channel noise, which is set by the device's gm at the current
that it carries, so a still longer L at W/L 6 buys little more.

## Attempts

Each attempt was run on the working tree over commit 85f3ced (the loads in both cells, the sizes of
181c8b5) with the changes named, at the corners named. "Noise" is the noise bench at ss_cold and 125 C.

1. **The X devices at 3.6 um, as the X array was written before, with a longer L.** At 3.6/1.2 um the noise
   fell to 260.9 uVrms and at 3.6/2.4 um to 248.1, but THD at ss_cold went to -43.36 and -38.48 dB
   (-46.90 and -41.17 at tt). At 5/1.7 um it read 254.4 uVrms and -42.85 dB. At the full-scale point
   the 3.6/1.2 um device has 0.377 V of VDS against a saturation voltage of 0.507 V, so it leaves
   saturation near the top of the swing. Cc at 14 and 10 um left THD at -43.4 dB, so loop gain is not
   the cause. The drain voltage is set by NC less the cascode's VGS, and NC is shared by every NMOS
   cascode, so the X device keeps W/L 6 instead.
2. **W/L 6 at three lengths, compensation unchanged.** 6/1.0 um: 272.4 uVrms, THD -48.60 dB at ss_cold.
   7.2/1.2 um: 266.8 uVrms and -49.18 dB. 6/1.2 um (W/L 5): 265.2 uVrms and -47.58 dB. With 7.2/1.2 um
   DVCC1's in-circuit margin fell to 67.1, 64.1 and 66.4 deg (from 70.2, 66.0 and 70.0) and its zphase to
   -1.31 to -0.65, -0.74 to -0.12 and -2.25 to -1.50 deg at tt, ss_cold and ff_hot. The four gates
   put about 85 fF more on G, which adds to Cc at f0 and makes a pole with Rz near the crossover.
3. **XM3/XM4 longer.** At 5/0.9 um the noise fell by 3.8 uVrms, but DVCC1's margin fell to 61.2, 57.0 and
   61.8 deg, since the mirror pole moved down. At 5/0.6 um it gave 2 uVrms for 1.1 deg. Both were
   dropped. Their width (3 to 5 um) changes neither figure.
4. **DVCC2's X array.** At 15/0.9 um the noise fell from 267.9 to 264.9 uVrms and the cell alone gained
   5 deg at ss_cold (64.0 to 69.1). At 15/1.35 and 15/1.8 um (three and four times the area) it read
   264.4 and 264.9 uVrms, while the follower slowed to 45 MHz at ff_hot and the zphase reached -2.88 and
   -4.06 deg there. The PMOS devices give little flicker at 125 C (12% of the group's power before), so
   their channel noise dominates. At the same W/L (21/0.9 and 30/0.9 um) the noise read 265.6 and 266.6
   uVrms, and the cell alone fell to 60.4 and 50.5 deg at ss_cold. 15/0.9 um was kept, and THD did not
   move (-49.10 dB at ss_cold).
5. **DVCC1's Rz, Cc and Cx** (dvcc1_loop and dvcc1.toml alone at the three corners, margins at tt,
   ss_cold and ff_hot, zphase the worst Z output at ff_hot):

   | Rz length | Cc side | Cx side | margin in circuit (deg) | zphase at ff_hot (deg) |
   |---|---|---|---|---|
   | 20 um | 20 um | 5.25 um | 64.2, 60.3, 64.5 | -2.07 |
   | 16 um | 20 um | 5.25 um | 62.7, 62.0, 61.3 | -2.06 |
   | 16 um | 24 um | 5.25 um | 73.6, 71.2, 71.4 | -2.97 |
   | 13 um | 28 um | 5.25 um | 80.8, 80.5, 76.1 | -4.04 |
   | 18 um | 22 um | 5.25 um | 69.2, 65.8, 68.4 | -2.50 |
   | 18 um | 22 um | 7 um | 64.7, 63.5, 63.3 | -2.13 |
   | 18 um | 22 um | 3.5 um | 72.8, 67.1, 72.6 | -2.76 |
   | 16 um | 22 um | 5.8 um | 67.1, 66.3, 65.1 | -2.39 |
   | 17 um | 22 um | 5.25 um | 69.3, 66.9, 67.8 | -2.50 |

   With Cx fixed, zphase follows Cc alone. A lower Rz helps ss_cold and costs ff_hot, since Rz is about
   17% higher at ss_cold than at ff_hot. The first four rows had DVCC2 at its old size and the others at
   15/0.9 um, which moves these margins by under 0.5 deg. The last row was kept.
6. **A wider input pair in DVCC1** (12 and 16 um at L 0.45): zphase rose by 0.4 to 0.9 deg, but the
   margin at ss_cold fell by 7 and 12 deg, and an Rz of 14 um won back only 4 deg. Dropped.
7. **A shorter X array with the kept compensation.** 6.6/1.1 um gave 1 deg more margin and 0.07 deg more
   zphase for 2.5 uVrms more noise (267.0), and 6/1.0 um 2 deg and 0.14 deg for 270.2 uVrms. Dropped.
8. **A smaller flip mirror in DVCC1** (12 and 8 um at L 0.6) moved neither the Z- phase nor the margin,
   so the Z- lag does not come from its gates. Dropped, since it costs Z- matching.
9. **DVCC2's flip mirror at 14/1.1 um** took 1.6 uVrms off and 0.2 deg off its zphase. Dropped.
10. **DVCC2's Rz, Cc and Cx.** Cc at 22 or 20 um gives 64.1 and 58.2 deg with the cell alone at ss_cold,
    and with Cc at 22 um an Rz of 11 to 15 um did not recover it. Cc stays at 24 um and Cx went to 8 um,
    which centres the zphase at tt and ss_cold (-0.49 and +0.21 deg) for 2 deg of the cell alone's
    margin (69.1 to 67.0 deg at ss_cold).

## Misses

The zphase rows (our own, stretch) miss at ff_hot for both cells, -2.50 deg for DVCC1's Z- output and
-1.55 deg for DVCC2, and at tt for DVCC1's Z- output (-1.52 deg). Before this work they read -1.66 and
-0.91 deg at ff_hot. Every knob tried (Cc, Cx, Rz, the pair's width, the X array's length) trades about
0.1 deg of zphase for a degree of phase margin, and DVCC1's margin at ss_cold is the limit (66.9 deg
against 65). The corners move DVCC1's zphase by about 1.5 deg and its Z- output lags the Z+ outputs by
0.6 deg, so its three outputs span 2.2 deg over the corners and cannot all lie within 1 deg of zero with
this X array. Q stays within
0.913 to 1.048 under mismatch at every corner.

DVCC2's X node holds 145 fF at ss_cold, close to the 150 fF that the design allows on X.

## Not done

The cells were not drawn again. layout/dvcc.py refuses the estimated loads ("Cest_g is not a kit
device"), so `make gds` fails with the cells as they are, and build/gds still holds the drawing of
commit 181c8b5. No figure here is from an extracted layout, and the planted Z- copy fault was run on
the schematic only (ac on a copy of commit 47862c5 with the patch applied: Q of 1.341, 1.265 and 1.478
at tt, ss_cold and ff_hot).
