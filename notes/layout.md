# DVCC layouts, second drawing

Both DVCCs are drawn again by layout/dvcc.py with the findings of the layout review (N5 in the third
review round). All figures below are from the commits named, with today's netlists in cells/, as
extracted (capacitance only) unless a line says schematic. "Today" means the drawing of commit 181c8b5.

## How the cells are drawn

Each cell is a stack of five bands, each band one kind of device, with a tap strip between bands and
two across the well edge. From the top, in DVCC1 (DVCC2 is the same with NMOS and PMOS swapped):

| Band | Devices | Gates, drains, sources face |
|---|---|---|
| bias sources | flip mirror XMfd/XMfo, X stage source and its copies (XMpx, XMpz1, XMpz2) | down, down, up |
| bias cascodes | XMpz1c, XMpz2c, XMoff2, XMfdc/XMfoc, tail XMt, XMpxc | down, down, up (XMt: up, down, up) |
| passives and pair | Rz with Cc over it, the input pair in a guard ring of its own | pair: up, down, down |
| output cascodes | XMnsc, XMz1c, XMz2c, XMzfc, XMxc | down, up, down |
| X array | XMns, X device and copies, XM3/XM4, XMoff1 | up, up, down |

Each device's drain may now leave on either side of its band, so every cascode faces its source device
on one side and the other stack on the other. Nets that join two channels get a Metal3 riser, which
is placed only where it crosses no transistor: in a lane left between two groups ("|" in the plan), or
beyond the end of a band. X rises on Metal2 outside the ring on the right. Tracks are packed by
interval, G, D, F, X and XS keep a free track to every overlapping neighbour, and risers of G, D and F
keep 2.4 um from each other and from the outputs. The Z outputs and Y leave on the left edge, X and
XS on the right. Cc sits over Rz in the passive band, and Cx over the ring's right edge with its top
plate on an island of the X riser. Sizes, finger counts and passive sizes come from the netlist, and
the script checks and prints the Metal3 over matched units and the least distance from X and XS to
an output on each metal.

## Ports

Coordinates are in the cell's own um, with its lower left corner at (0, 0), and give the centre of the
pin where it meets the edge. Supplies are labelled on the Metal1 tap strip, the rest on a 0.3 um
Metal2 track (commit d2d51fb, `python3 layout/dvcc.py --ports`).

| Port | DVCC1 edge, metal, (x, y) | DVCC2 edge, metal, (x, y) |
|---|---|---|
| Y | left, Metal2, (0, 44.24) | left, Metal2, (0, 54.45) |
| X | right, Metal2, (59.87, 38.63) | right, Metal2, (54.11, 48.84) |
| XS | right, Metal2, (59.87, 43.04) | right, Metal2, (54.11, 53.25) |
| ZP1 | left, Metal2, (0, 49.14) | |
| ZP2 | left, Metal2, (0, 48.54) | |
| ZN | left, Metal2, (0, 27.52) | left, Metal2, (0, 57.96) |
| PB | right, Metal2, (59.87, 73.96) | left, Metal2, (0, 16.56) |
| PC | left, Metal2, (0, 47.34) | right, Metal2, (54.11, 22.66) |
| NB | left, Metal2, (0, 8.76) | right, Metal2, (54.11, 77.98) |
| NC | left, Metal2, (0, 15.46) | right, Metal2, (54.11, 58.56) |
| EN | left, Metal2, (0, 49.74) | right, Metal2, (54.11, 18.96) |
| ENB | right, Metal2, (59.87, 11.16) | left, Metal2, (0, 60.96) |
| VDD | left, Metal1, (0, 92.72) | left, Metal1, (0, 39.17) |
| VSS | left, Metal1, (0, 29.97) | left, Metal1, (0, 85.74) |

The top layout must join X and XS, which sit 4.41 um apart on the right edge of each cell.

## Results

| Figure | DVCC1 today | DVCC1 now | DVCC2 today | DVCC2 now |
|---|---|---|---|---|
| size (um) | 100.0 x 114.5 | 59.9 x 94.5 | 80.0 x 96.3 | 54.1 x 86.7 |
| area (um2), signoff figure | 11448 | 5659 (-51%) | 7704 | 4694 (-39%) |
| devices in LVS | 30 | 30 | 22 | 22 |
| Metal3 over transistor active (um2) | 17.15 | 0 | 11.81 | 0 |
| X and XS to a Z output, extracted coupling (fF) | 0 | 0 | 0.011 | 0 |
| X and XS to a Z output on Metal1, least distance (um) | not measured | 14.6 | not measured | 9.3 |

The Metal3 areas are Metal3 over Activ that a gate crosses, measured with KLayout on both GDS (today's
drawn from commit 181c8b5 into a scratch folder). The risers still cross tap strips (9.9 and 6.8 um2).
DRC (zero), LVS (matched), our own rules (`make rules`, LU.b and wide-metal spacing, zero) and
`make test` (223 passed) were run on commit d2d51fb, and `signoff run` on signoff/dvcc1.toml and
signoff/dvcc2.toml reads SIGNOFF PASS, with rz_open caught by LVS.

Extracted net capacitance, every capacitor on the net summed, ground and coupling (`signoff extract`):

| Net | DVCC1 today | DVCC1 now | DVCC2 today | DVCC2 now |
|---|---|---|---|---|
| G | 13.2 | 13.9 | 13.4 | 13.0 |
| D | 8.2 | 8.7 | 10.6 | 9.6 |
| X | 22.2 | 18.1 | 14.9 | 12.0 |
| XS | 1.8 | 2.6 | 1.4 | 2.7 |
| F | 25.7 | 26.1 | 19.9 | 18.0 |

Loop benches of signoff/rumba_biquad.toml on commit 8865943 (`signoff sim ... --corner C -j 1`), today's
figures from the README and doc/failures.md. The in-circuit figures at tt were repeated on d2d51fb and
read the same.

| Figure | tt today | tt now | ss_cold today | ss_cold now | ff_hot today | ff_hot now |
|---|---|---|---|---|---|---|
| dvcc1_loop pm_deg | 70.2 | 70.09 | 64.5 | 64.30 | 70.3 | 70.27 |
| dvcc1_loop zphase_deg, worst | -0.81 | -0.81 | +0.36 | +0.36 | -1.66 | -1.65 |
| dvcc1_loop cx_ff | 117.0 | 114.13 | 124.0 | 120.83 | 109.8 | 107.27 |
| dvcc2_loop pm_deg | 79.7 | 80.25 | 77.1 | 77.57 | 82.1 | 82.59 |
| dvcc2_loop zphase_deg | -0.31 | -0.30 | +0.13 | +0.15 | -0.97 | -0.96 |
| dvcc2_loop cx_ff | 102.6 | 101.70 | 109.9 | 109.08 | 95.3 | 94.49 |
| dvcc1 alone pm_deg (signoff/dvcc1.toml) | 83.1 | 83.07 | 77.3 | 77.13 | 86.5 | 86.55 |
| dvcc2 alone pm_deg (signoff/dvcc2.toml) | 72.0 | 72.48 | 66.5 | 66.99 | 77.6 | 78.08 |

DVCC1's X node lost 2.4 to 2.9 fF against its schematic total (116.7, 123.2, 110.2 fF) and DVCC2's 0.9
to 1.9 fF (103.1, 110.0, 96.4 fF), because the X tracks are shorter. Cx was left as it is. A Cx of
5.41 um (5.40 to 5.43 over the corners, from 5.25) in DVCC1 and 6.67 um (6.65 to 6.70, from 6.6) in
DVCC2 would give X its schematic total at 1.5 fF/um2. DVCC1's Z phase at ff_hot stays outside our own
+-1 deg aim by the same amount as today.

Not run on the new drawing: the q, q_mismatch, noise, offset and thd rows, the model bench and the
crossings.

## Sizes taken from the netlist

Scratch copies of both netlists (in /tmp, never in cells/) had the X device and its copies (DVCC1 XMx,
XMz1, XMz2, XMzf; DVCC2 XMx, XMzf) at L = 1.2 um and at L = 2.4 um with the same W and fingers, Cc 30%
larger (DVCC1 22.8 um, DVCC2 27.36 um a side) and Cx 20% larger (5.75 and 7.23 um). The script drew all
four with `python3 layout/dvcc.py --cells FOLDER --out FOLDER/gds`. Each was run through DRC and LVS
(`signoff run` with `--only drc,lvs` on a scratch configuration of kind analog pointing at the scratch
netlist and GDS) and through layout/rules.py, on the script of commit d2d51fb.

| Case | DVCC1 bounding box (um) | DVCC2 bounding box (um) | DRC, LVS, rules |
|---|---|---|---|
| today's netlists | 59.9 x 94.5 | 54.1 x 86.7 | clean, matched, clean |
| X at L = 1.2 um | 60.4 x 95.3 | 58.1 x 90.1 | clean, matched, clean |
| X at L = 2.4 um | 69.2 x 95.3 | 59.3 x 90.7 | clean, matched, clean |

The netlist of the planted Z- copy fault (tests/faults/zn_copy_width.patch, XMzf 2.6 um wide) also draws
DRC-clean and LVS-matched, so that fault is still seen by simulation alone.

## Failures met and their fixes

- **The old planted fault no longer applied.** `signoff run signoff/dvcc1.toml` reported "1 out of 1
  hunk FAILED" for tests/faults/rz_open.patch on the new script. The patch was written again: it drops
  the Via1 from the G track to the stub on the G end of Rz, and LVS reports g split into two nets.
- **Right-hand pins broke three Metal2 rules.** Where Y and XS step down to Metal1 under the X riser,
  the Metal2 left after the step reached the edge after only 0.22 um (M2.c1, M2.d and Pin.f_M2 at two
  places, `signoff run signoff/dvcc1.toml --only drc,lvs`). The edge now lies at least 1.8 um past the
  X riser.
- **XS carried 5.5 fF in DVCC1 and 5.8 fF in DVCC2, 3.2 and 3.5 fF of it to Y**, against 1.8 and 1.4 fF
  today (`signoff extract`, summed). Y and XS ran side by side to the right edge. Y now leaves on the
  left, and X and XS keep a free track to their neighbours. In the final drawing XS reads 2.6 and
  2.7 fF, 0.27 and 0.28 fF of it to Y. The rest is its track to the edge, and X plus XS (20.7 and
  14.7 fF) is still below today's 24.0 and 16.3 fF.
- **G rose to 15.7 and 15.1 fF** (today 13.2 and 13.4), 3.0 fF of it to D in DVCC1, because the G and D
  risers ran 1.2 um apart over 25 um (`signoff extract`). Four attempts, each extracted:
  1. Risers of G, D and F 2.4 um from each other and from the outputs, and G's riser placed first:
     14.8 and 14.7 fF.
  2. The tail track between G and D in the pair's channel: 14.7 and 14.8 fF. Kept.
  3. Risers 3.6 um apart: 14.7 and 14.9 fF. No gain, so back to 2.4 um.
  4. The pair's drains turned towards the well edge, which shortens the G and D risers by the pair's
     own band: 13.9 and 14.5 fF. Kept.
- **In DVCC2, G had 0.7 fF to cz**, because Cc's bottom plate (cz) lay over the G end of Rz. A bottom
  plate now stops 1 um short of the G end, and DVCC2's G reads 13.0 fF.
- **The first placement of Cx, beside the bands and inside the ring, left a 5.5 um strip holding only
  Cx.** Cx now lies over the ring's edge and the X riser, with its island on the riser under the plate,
  and the cells shrank from 65.4 and 58.3 um to 59.9 and 54.1 um wide. The loop figures above are of
  this drawing.

## For the documents

The README's "Layout" section still gives today's sizes (100.0 x 114.5 and 80.0 x 96.3 um) and says
that only the input pair has dummies. The new sizes, the dummies on XM3/XM4 and the flip mirror, the
pair's own guard ring, the ports on the edge and the table of node capacitances above are for the
lead to fold in, together with the failures.
