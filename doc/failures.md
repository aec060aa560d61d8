# Design failures

Each entry is a failure met while building the first cut, with its cause and its fix. Figures are from
the schematic, in `signoff sim` runs at the corner named.

## Sequencer and level shifter

- **The kit's Verilog library stops Icarus.** Compiled whole, it prints 68 "sorry: ifnone with an
  edge-sensitive path" messages. The `cosim` target now copies out only the cells the sequencer uses.
- **A smoke-bench measure found no edge.** `rise=2` on PD found nothing, because PD starts high and has
  no rising crossing at time zero, so the run was void. The bench uses `rise=last` and `fall=last`.
- **`>` in a `let` wrote a file.** In an ngspice `.control` block `>` is output redirection, so a flag
  printed the delay itself. The bench uses the `gt` operator.
- **`$isunknown` on a concatenation is wrong in Icarus 13.** It returns 1 although every bit is known.
  A single bit works, and `(^{en, pre, ready}) === 1'bx` is the dependable form for the reset test.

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
  -52.9 dB but costs about 10 deg of margin, and a double-width cascode gives -48.4 dB but moves ZN to
  -0.98 deg at ff_hot. The small device stays, so DVCC1 misses the plan's -52 dB share of THD while the
  specification's row is met.
- **A Z- output put 10 uA into node B.** The X-stage source went to three units while the Z- sink kept four.
  The sink now has as many units as the source.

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

## Benches

- **The operating point of the power-down state did not converge with the sequencer in d_cosim.**
  Gmin and source stepping failed on the floating nodes of the powered-down filter. The configuration sets
  `rshunt=1e12`, which adds at most a few nanoamperes of supply current.
- **The operating point started from a state the macro never has.** Every d_cosim output is 0 at time zero,
  so the analog blocks started with PRE low and EN low, and the following reset dumped charge into the tap.
  PRE now leaves the d_cosim model through the kit's inverter cell, as it leaves the synthesised sequencer,
  so the starting point is the power-down state.
