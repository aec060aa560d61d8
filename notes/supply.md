# Supply order and the VDDD-good detector

## Design

VDD can come up before VDDD, and VDDD can drop while VDD stays up. With VDDD at 0 V both
pull-downs of each cross-coupled level shifter are off, so its outputs keep whatever state the
latch found. A new cell, the VDDD-good detector (cells/vgood.spice), now tells the level
shifters and the sequencer whether VDDD is usable.

The detector runs from VDD. A long NMOS (0.3 by 12 um) with its gate on VDDD pulls a node D low
against a long PMOS leak (0.15 by 160 um) whose gate is also on VDDD, so that it pulls harder as
VDDD falls. D trips where the NMOS carries the leak current, a little above the hv NMOS threshold,
which is also where the level shifters' own pull-downs start to work. Two inverters on VDD give
GOOD and GOODB, and an inverter on VDDD driven by GOODB gives VDDD_OK at logic level. A 40 fF MIM
capacitor from D to VDD carries D up with VDD while VDDD is absent, because the leak alone is too
weak below about 2 V. With VDDD present only the leak flows (about 36 nA), and with VDDD absent
nothing but leakage.

Each level shifter gets a series switch under each input pull-down, driven by GOOD, and one
pull-down on each latch node, driven by GOODB or tied off. The top level wires EN's shifter so
that GOODB forces EN low, and PRE's so that GOODB forces PRE high. While VDDD is not good the
input pull-downs are cut, so the forced state holds whatever the sequencer's outputs do.

VDDD_OK is a new port of rumba_core and rumba_biquad, between PRE and VDD, and a new input of
the sequencer. PD high or VDDD_OK low resets every flop and closes the clock gate.

## Figures

All figures are from `signoff sim signoff/rumba_biquad.toml BENCH --corner C -j 2` on cores 6
and 7, with the DVCCs extracted and the other blocks as schematics. The commit is named in each
row.

The supply-order bench (benches/supply.sp) runs one record with the sequencer in d_cosim and
1 uA of input. VDD is up at 10 us with VDDD at 0 V, and the current at the macro's pins (VDD, VDDD
and the IBIAS mirror's own supply) is read from 12 to 16 us. VDDD rises from 16 to 20 us with PD
high, PD falls 60 us later, and VDDD then drops to 0 V for 20 us with PD low. CLK is stopped
from 24 to 79 us, where PD is high and the clock gate holds it off anyway, which brings the run
at tt from 8.7 to 5 minutes. The READY margin is READY's rising edge minus the time VOUT settled
within 1% of its value at the end of its own part of the record.

| Figure | tt | ss_cold | ff_hot | Limit | Bench, commit |
|---|---|---|---|---|---|
| supply current, VDD up, VDDD at 0 V | 0.508 uA | 0.328 uA | 0.890 uA | 3 uA at ff_hot (our own) | supply, 8596a33 |
| READY margin, first wake after VDDD came up late | 0.233 us | 0.161 us | 0.298 us | at least 0 (our own) | supply, 8596a33 |
| READY margin, wake after a 20 us VDDD dropout | 0.233 us | 0.162 us | 0.298 us | at least 0 (our own) | supply, 8596a33 |
| VDDD falling through half to GOOD low (0.5 us fall) | 0.84 us | 0.82 us | 0.93 us | | supply, 8596a33 |
| detector releases, VDDD rising over 1 ms | 0.832 V | 0.907 V | 0.712 V | at most 1.0 V (our own) | lshift, 57c01ae |
| detector holds, VDDD falling over 1 ms | 0.806 V | 0.880 V | 0.684 V | at least 0.6 V (our own) | lshift, 57c01ae |
| detector current, VDDD present | 37.0 nA | 34.2 nA | 35.8 nA | | lshift, 57c01ae |
| detector current, VDDD absent | 0.21 nA | 0.19 nA | 2.86 nA | | lshift, 57c01ae |
| level-shifter delay, 0.1 pF | 1.77 ns | 2.53 ns | 1.70 ns | 10 ns (our own) | lshift, 57c01ae |
| standby current, gate-level sequencer | 0.630 uA | 0.432 uA | 2.345 uA | 3 uA at ff_hot | standby, b6a7dc3 |
| of it at the VDDD pin | 0.128 uA | 0.107 uA | 1.447 uA | | standby, b6a7dc3 |
| sensor current in power-down, own supply | 50 uA | 50 uA | 50 uA | | standby, b6a7dc3 |
| READY margin, first wake after both supplies rise | 0.234 us | 0.163 us | 0.299 us | at least 0 | powerup, 8596a33 |
| READY margin, wake bench, worse of 1 and 50 uA | 0.229 us | 0.152 us | 0.295 us | at least 0 | wake, 8596a33 |
| READY margin, ss at 125 C (wake) | | 0.141 us | | at least 0 (our own) | wake, 8596a33 |
| wake-up | 0.797 us | 0.873 us | 0.731 us | 2 us | wake, 8596a33 |
| active current, 50 uA | 0.749 mA | 0.740 mA | 0.757 mA | 1.2 mA at tt | wake, 8596a33 |

The standby current at ff_hot was 2.290 uA on the parent commit (181c8b5, the same bench and
corner, run here). Of the 55 nA more, 36 nA is on VDD, which is the detector's leak, and 18 nA
is on VDDD, from the detector's output stage and the resynthesised sequencer (50 cells, one
fewer than before).

The sensor's 50 uA is sunk to VSS by the hold cell's dump switch (xdump, IIN to VSS while EN is
low) during power-down, so it shows at no supply pin of the macro. The standby bench now feeds
the sensor from a source of its own (VSENSOR) and prints that source's current as isensor_ua,
while ipd_ua stays the current at the macro's pins.

Sequencer (make -s seq-bench, make -s seq-reset, flow/run.sh, through `signoff sim ... seq_bench
seq_reset seq_flow` at b2cdd8e's RTL): 0 failures in 1,977,444 checks, with VDDD_OK low pulses and
high pulses of every length from 1 to 1,500 ns at six phases, VDDD_OK falling in all 12 states and
at all 100 phases, 3,606 releases of PD and VDDD_OK in either order at skews up to 300 ns, and
260 clock stops; 0 unknown outputs in 2,079 output checks of nine copies (four reset by VDDD_OK);
setup slack 8.70 ns, hold slack 0.111 ns, 0 routing and antenna violations, 50 cells.

The model bench (`signoff sim ... model --corner tt`, 57c01ae) still runs and reads an f0 error of
0.024%. The ac and midrail_loop benches, whose instance lines gained the new port, read f0
3.775 MHz, Q 0.971, gain 9.905 kOhm and 95.3 deg at tt, as before.

At the crossings (crossings/crossings.toml, lshift bench, 57c01ae) the detector releases at 0.646
to 0.979 V and holds at 0.618 to 0.955 V, the extremes at fast_hot_low (ff, 3.0 V, 125 C) and
slow_devices (ss, 3.6 V, -40 C). The level-shifter delay is at most 3.59 ns (slow_filter).

## Design failures and attempts

- **VDD up with VDDD at 0 V drew 1.35 mA.** Reproduced with the supply bench at tt, with the
  shifters' new inputs wired so that they never hold (GOOD on VDD, LOW and HIGH on VSS): both
  pull-downs of each shifter are off, EN is undefined and the bias kick does not end. The
  detector and the held state bring it to 0.508 uA.
- **After a VDDD dropout with PD low, READY came back 7.76 us before VOUT settled.** Reproduced
  at tt with the RTL's reset from PD alone: the Icarus model kept READY and EN through the
  dropout, so the filter came back without its bias kick and precharge while READY rose with
  VDDD. Resetting on VDDD_OK as well gives +0.233 us.
- **The first detector had too much hysteresis.** A second leak, switched on while GOOD is low,
  was to add about 50 mV of hysteresis. On 100 us ramps it released at 0.92, 0.98 and 0.83 V and
  held at 0.78, 0.86 and 0.65 V (tt, ss_cold, ff_hot; a deck of our own). The long leak works in
  triode at the trip point, and D trails the ramp, so the release came within 0.1 V of VDDD's
  1.08 V at ss_cold. The second leak was dropped.
- **GOOD rose with VDD while VDDD was absent.** In the first 6 us of a 10 us VDD ramp the leak
  is too weak to carry D up, so GOOD followed VDD to 1.6 to 1.8 V and the shifters were not held
  (a deck of our own at the three corners). A 40 fF MIM capacitor from D to VDD keeps GOOD under
  11 mV. It slows D, so the detection after a 0.5 us VDDD fall takes 0.77 to 0.97 us instead of
  0.29 to 0.37 us.
- **The detector tripped too low with a 0.3 by 10 um sense device.** It held down to 0.62 V at
  ff_hot on 100 us ramps. The sense device went to 12 um, which raises every threshold by about
  25 mV.
- **The supply bench first printed VDDD at GOOD's edges.** With a 4 us rise and a 0.5 us fall
  these read 1.00 V and 0 V at tt, because the detector trails such edges. The bench now prints
  the delay from VDDD's fall to GOOD, and the lshift bench reads the thresholds on slow ramps.
- **On 100 us ramps the thresholds missed our own rows at two crossings**: the release read
  1.012 V at slow_devices and the hold 0.579 V at fast_hot_low. About 40 mV of each was D's lag
  on the ramp, since the leak carries only tens of nanoamperes into about 90 fF. On 1 ms ramps
  they read 0.979 and 0.618 V, and the rows now use 1 ms ramps. The design was not changed: the
  remaining spread of about 0.36 V comes from the hv NMOS threshold over temperature and from the
  leak, whose gate drive is VDD minus VDDD. With VDDD at its 1.08 V minimum at ss, 3.6 V,
  -40 C the release would have about 0.1 V to spare; that combination was not run.
- **The lshift bench took 49 s with its second transient.** Its input pulse repeated every 1 us
  over the 210 us ramp. The input is now a single pulse.
- **The lshift bench lost its first figures.** After the second transient, the vectors made by
  `let` in the first one are gone, so they are printed before it.
- **The power-up bench reads a larger VMID dip at READY** (-10.5 mV at tt against -8.7 mV on the
  parent commit 181c8b5, the same bench). VMID is within 0.14 mV of the tap before PD falls in
  both, and the READY margin is the same (0.2345 and 0.2346 us), so the difference lies in the
  wake transient. It was not traced further.

## Not done

- The detector is a schematic. Its threshold under mismatch was not run.
- The supply bench was run at tt, ss_cold and ff_hot only, not at the crossings.
- The order with VDDD up before VDD is covered only by the power-up bench, where both ramp
  together.
- Files outside this block that need a change: README.md (the block table lacks cells/vgood.spice,
  and the sequencer paragraph does not mention VDDD_OK), doc/datasheet.md (where the sensor
  current goes in power-down, the VDDD-good thresholds, and the supply-order case), and
  doc/failures.md, into which these notes are to be folded.
