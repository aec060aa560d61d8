Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification and the
plan. They worked concrete cases by hand and with small numeric models, and reported only faults they
could show with a failing case. A second reading of the plan added cases S1 to S3. Every finding below
changed the plan before the first cut, unless its row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The Z outputs copy the whole X current, including the current into a Miller capacitor on X and the
       X node's own capacitance. With 0.59 pF on X, Q reads 0.83 to 0.86 and f0 3.5 MHz at every corner.
     - blocks q, f0
     - Compensation at the X device's gate, never on X. The X node is kept under 0.15 pF (about 95 fF,
       of which a small MIM capacitor sets the lead) and the follower's lag is set to cancel the lead of
       R·Cx at f0.
     - dvcc1_loop and dvcc2_loop print the phase of i_Z/v_Y at f0 for each Z output (row zphase, stretch);
       ac.q at every corner
   * - R2
     - A free-running clock into seven to ten flip-flops held in reset draws 1.7 to 2.4 uA at ff, 1.32 V,
       so standby reaches 3.7 uA.
     - blocks standby_current
     - The sequencer's clock passes the kit's latch clock gate, closed while PD is high.
     - standby bench at ff_hot, row standby_current, with the sequencer as routed by the stock flow and
       typed out as the kit's transistor cells (flow/spice_netlist.py) and CLK running at 10 MHz. The
       bench prints its figure only while the logic sits in reset with its gated clock still.
   * - R3
     - A Z- output takes its quiescent current from the other bias line, so the two lines' noise reaches
       node B unmatched: 341 uVrms at VOUT from that term alone.
     - blocks noise
     - RC filters under 0.5 MHz on the NB and PB gate lines, bypassed while PRE is high.
     - noise bench at every corner, printing the bias cell's share (vn_bias_uvrms) beside the total
   * - R4
     - IBIAS shunted to VSS in power-down lets an upstream PMOS mirror keep 10 uA flowing.
     - blocks standby_current
     - In power-down the reference diode is disconnected and IBIAS is pulled to VDD.
     - standby bench, with IBIAS fed by a PMOS mirror on its own supply source, whose current is counted
   * - R5
     - The model without node capacitances misses the transistors' f0 by 5.9%.
     - blocks model_f0
     - The model carries the node capacitances and each DVCC's complex current transfer.
     - model bench at every corner (row model_f0). Node A, node B and VOUT each carry their measured
       loads, and each DVCC its fitted alpha(s), beta_k(s), R_X and C_X.
   * - R6
     - The active budget was quiescent only. At a 50 uA input, 1.18 to 1.23 mA.
     - risks active_current
     - Budget at full-scale input, class-A NMOS output on the mid-rail buffer.
     - wake.idd_ma at a 50 uA input
   * - R7
     - The sensor's 0.2 pF and 0.15 pF of parasitics per node, plus the ADC pole read into f0, put f0 at
       tt at 3.56 to 3.60 MHz.
     - risks f0
     - Node budgets, and f0 and Q read as the complex pole pair of a fit with one real output pole.
     - ac.f0_mhz at tt; the fit's known-answer tests with an added real pole
   * - R8
     - IIN held at VSS until PRE fell, so the sensor's 0.2 pF pulled 63 mV out of node A at release, which
       a 1 uA input cannot settle before READY.
     - risks ready_margin
     - IIN is steered onto node A at EN, while the hold switch ties node A to the driven VMID.
     - wake bench at 50 uA and 1 uA
   * - R9
     - The wake line summed to 1.06 to 1.16 us, over the 1 us stretch.
     - minor (stretch)
     - EN from the second synchroniser flip-flop, N_BIAS = 3.
     - wake.t_wake_us against the stretch row
   * - R10
     - An allowance of 8% on Q assumed 100 MHz of follower bandwidth at tt only. At ff_hot Q reaches 1.10.
     - minor
     - Replaced by the phase budget of R1 at every corner.
     - dvcc1_loop and dvcc2_loop at every corner
   * - S1
     - Supplies rising with PD already low leave the sequencer in a random state, and PD held high for only
       1 us lets READY rise while the divider tap (7.5 us time constant) is still far from mid-rail.
     - blocks wake at power-up
     - PD must be high while the supplies rise and stay high for the tap's settling time at ss_cold. The
       datasheet states that minimum.
     - powerup bench (supply ramp, then wake) at ss_cold, row powerup_ready_margin. With PD held for only
       1 us the same run reads a margin of -1.53 us and VMID 356 mV low (one run outside CI).
   * - S2
     - Wake measured only at 50 uA hides a slow tail at 1 uA: a gate-line error left when the filter bypass
       opens settles to the 0.1 mV band only 2.2 us after PD falls.
     - risks wake
     - wake.t_wake_us is the larger of the 1 uA and 50 uA cases, each with its own 1% band, and
       ready_margin_us the smaller.
     - wake bench, which caught a real 1 uA tail in the first cut (a tap kick at wake, see the failure
       notes); the post script's tests in both orders
   * - S3
     - With one configuration of kind models, a drawn DVCC that breaks a spacing rule but extracts and
       simulates correctly would be released.
     - blocks release of the layout
     - Each drawn DVCC gets its own configuration of kind analog, with DRC and LVS, beside the models one.
     - drc and lvs of each DVCC's own configuration, and its planted layout fault (Rz cut off G by a
       missing via), which LVS catches

Drawing, model and crossings
----------------------------

Before the DVCCs were drawn, the plan for the second and third phases was read again against the first
cut's netlists, benches and results, with small calculations and without simulation. The cmim fact of L2 was
checked in the kit's PCell code, and the spread of L5 against a 30-sample run of the first cut at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - DVCC1's loop has 2.2 deg to spare at ss_cold, and drawing spends them at G and D rather than X. G
       holds about 40 fF behind 2.6 kOhm, and 6 to 10 fF of G wiring plus 5 fF on D cost 1.6 to 2.4 deg at
       the 200 MHz crossover. A Cx subtraction 3 fF off costs another degree.
     - risks dvcc1_pm
     - Estimated loads inside each DVCC (10 fF on G and D, 5 fF on XS and F) until it is drawn, and the
       schematic closed at 65 deg at every corner (Cc 0.6 pF in DVCC1, 0.87 pF in DVCC2). The X array sits
       beside XM3/XM4 with Rz and Cc at its end, so G stays short.
     - dvcc1_loop and dvcc2_loop on the extracted cells at every corner (rows dvcc1_pm, dvcc2_pm), and the
       follower row of each DVCC's own configuration; the extracted capacitance of G, D, X and XS is kept in
       "Design failures"
   * - L2
     - The kit's cmim has its MINUS plate on Metal5 and PLUS on TopMetal1. Wired on Metal1 to Metal3 alone,
       Cx and Cc are open and LVS fails. Cc's wide Metal5 plate also brings in the 0.6 um wide-line space.
     - blocks LVS
     - Metal4, Metal5 and TopMetal1 at the MIM terminals only, and the via stack on X counted in the X-node
       capacitance.
     - LVS of dvcc1 and dvcc2 in their own configurations; the rule script's tests on a wide Metal5 plate
   * - L3
     - A model with G1 to G3, C1 and C2 at their nominal values reads 3.78 MHz where the transistors read
       3.167 MHz at ss_cold (+19%) and 4.555 MHz at ff_hot. A signed f0 error also fails a lone maximum
       whenever it is negative.
     - blocks model_f0
     - R1 to R3 and C1, C2 measured on kit devices at the same corner, the sensor and ADC loads from the
       fixture, and the error printed as a magnitude.
     - model bench at every corner (row model_f0), which measures one rppd and one cap_cmim at the
       corner; make sweep over temperature and supply, recorded in "The model over temperature and supply"
   * - L4
     - The DVCC block benches run at mid-scale, so the crossings cannot show headroom. At ss, 3.0 V, 125 C
       with slow passives, node A reaches 2.26 V on the wake overshoot, the Z1+ cascode keeps about 0.14 V
       against a saturation voltage near 0.2 V, and DVCC2's X stage runs past 80 uA. THD was not on the
       crossing list.
     - risks thd, wake
     - A full-scale DC point in each DVCC bench (i_X 95 uA, Z1+ at VMID + 0.75 V, the others at
       VMID - 0.65 V) printing the current-gain error and r_Z, and thd at both 3.0 V, 125 C crossings.
     - make crossings, with its results in "Crossings of the specification's ranges"
   * - L5
     - Q goes as sqrt(β11·β21)/β13, so DVCC1's Z- chain counts one for one. XMzf against XMx gives about
       1.7% and the flip mirror 0.7%, sigma_Q about 2.2%, and the worst of 30 samples at ss_cold is 0.895.
       Smaller gates on G, the cheap way to loop margin, widen the spread.
     - risks q_mismatch
     - The flip mirror doubled in area (16u/0.6u), off G. Loop margin bought with Rz and Cc only.
     - q_mismatch at every corner, 30 samples each; sigma_Q per corner in "Design failures"

The drawn design, and the plan of the next phases
-------------------------------------------------

The design with both DVCCs drawn was read again, on its netlists and benches, its layouts and its
claims, and run at the points that the locked corners leave out. Each finding below was reproduced with
a run.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Noise at ss, 3.0 V, 125 C with slow passives read 308 uVrms against 300, and tt at 125 C 290,
       while the locked corners showed 287 at most. DVCC1's X device and copies (3.6 by 0.6 um) gave
       212 uVrms of it, mostly flicker.
     - blocks noise
     - The noise row runs at -40, 27 and 125 C at every corner. DVCC1's X device and its copies went
       to 7.2 by 1.2 um (W/L kept at 6 for the drain headroom at full scale), DVCC2's to 15 by 0.9 um,
       with Rz, Cc and Cx set again, and the schematic closed with estimated loads before drawing.
     - noise row at nine points; noise bench at every crossing in "Crossings of the specification's
       ranges"; the attempts in "Design failures" (Noise at the hot end)
   * - N2
     - With VDD up and VDDD at 0 V the level shifters' outputs are undefined, the bias kick never
       ends and the macro draws 1.29 mA. After a VDDD dropout the sequencer's flip-flops can come back
       with READY high.
     - risks standby_current
     - A VDDD-good detector on VDD holds both level shifters in the power-down state while VDDD is
       below its threshold (0.62 to 0.92 V over the locked corners and the crossings, lshift bench),
       and resets the sequencer (input VDDD_OK) together with PD.
     - supply bench at every corner (rows standby_vddd_absent, ready_margin_vddd_late and
       ready_margin_vddd_dropout); the detector's thresholds in the lshift bench (vddd_good_release,
       vddd_good_hold); the sequencer's testbench and reset test with VDDD_OK
   * - N3
     - DVCC1's in-circuit loop gain crosses 0 dB twice (about 4 MHz rising, and the follower's
       crossing), and its phase passes -180 deg near 20 MHz at 15 dB, because the filter's own loop
       through C2 shares the break. The bench read only one crossing.
     - risks dvcc1_pm
     - Every 0 dB crossing is printed with its margin, the gain where the phase passes -180 deg below
       the follower's crossing too, and pm_deg is read at the last falling crossing, where the loop is
       the follower's.
     - dvcc1_loop, dvcc2_loop and midrail_loop at every corner; the datasheet says what each figure
       measures
   * - N4
     - The bias start-up figure was the last exit from the 2% band, which PRE's release 300 ns after
       EN always caused: 0.300 to 0.301 us everywhere, while the branches settle in 0.13 us.
     - minor
     - The start-up window ends at PRE, and the step at PRE's release is a figure of its own
       (pre_kick_pct, pre_settle_us).
     - startup bench at every corner (row bias_startup) and at the crossings
   * - N5
     - Metal3 risers crossed matched devices on one side only (2.18 um2 over one XMzf unit of DVCC2,
       3.4 um2 over XMfo of DVCC1), XM3/XM4 and the flip mirrors had no dummies, the input pair shared
       its ring with F, and half of each cell was empty.
     - risks q_mismatch
     - Both cells drawn again: no Metal3 over any transistor, dummies at both ends of XM3/XM4 and of
       each flip mirror, the pair in a guard ring of its own, X and XS away from the Z outputs on
       every metal, every port on the cell's edge, and 51% and 39% less area.
     - LVS and DRC of dvcc1 and dvcc2; q_mismatch at every corner; the layout pictures
   * - N6
     - With the operating system's Python first on PATH, CI's venv inherited a numpy built for another
       Python version, and `make gds` stopped on ``import gdstk``.
     - risks CI on a fresh machine
     - The venv holds its own packages, psutil among them, which the kit's PCell library needs.
     - .ci/run with PATH=/usr/local/bin:/usr/bin:/bin and an empty HOME
   * - N7
     - A 20 ns PD pulse left the tap 140 mV high, and READY rose 0.42 us early at the slow-filter crossing.
     - blocks READY
     - A low-value divider equalizes the filter nodes before the tap joins them.
     - second_wake, two rows
   * - N8
     - DVCC1's Rz lay in the p band's n-well: body VDD as extracted, VSS in the schematic. LVS compares
       rppd by its ends only.
     - layout differs from schematic
     - N-well cut away 1.3 um around Rz.
     - body check of make rules; planted whole well in its tests

Also found, minor: the standby bench's sensor returned to ground, so the 50 uA that the hold cell sinks
to VSS in power-down was in no counted supply (the bench now feeds the sensor from a source of its own
and prints its current as isensor_ua); the datasheet gave the ADC's 0.2 pF as a load on VOUT while the
benches put it between VOUT and VMID (the datasheet now describes the differential input that the
benches model); and an excerpt of the kit's cell netlists lay among our own test inputs (it is now in
tests/fixtures).

Both supplies supervised
------------------------

The design with the VDDD-good detector was read again for the order in which a user powers it, and the
plan of the supply monitor was read after it. Rows W1 to W3 were each reproduced with a run at tt; X1 to
X4 come from hand calculation. The monitor is built and held to its own rows on its own benches, but it
is not yet in the macro (see "Design failures", Supply monitor), so the cases of W1 to W3 are not covered
yet and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - VDDD up 20 us before VDD with PD low: VDDD_OK reads high with VDD at 0 V, the sequencer raises
       READY, and READY stands over an unsettled VOUT for 26 us after VDD comes up (worst -385 mV). A
       1 ms VDD ramp with VDDD up gives READY high from 2 us on.
     - blocks safe power-up
     - A supply monitor with a VDD sense beside the VDDD sense. VDDD_OK comes from GOOD through a VDDD
       stage whose NMOS input is off with GOOD at 0 V.
     - monitor bench: vddd_ok_vdd_absent at every corner. The supply-order cases with PD low are not
       built yet (pending supply-order-pd-low)
   * - W2
     - VDD at 0 V for 20 us while awake: READY, EN and VDDD_OK stay high, and READY stands over an
       unsettled VOUT for 25 us after VDD returns (worst -192 mV).
     - blocks safe power-up
     - The monitor drops GOOD, and so VDDD_OK, whenever the VDD sense holds, and GOOD returns only after
       the release delay.
     - monitor_trip bench: vdd_good_hold at every corner and under mismatch. Not yet in the macro
       (pending monitor-in-macro)
   * - W3
     - The first wake after supply-up needs PD high for 60 us, and a dropout with PD low never gets that
       wait: VMID was more than 1% off until 38 and 42.5 us.
     - risks wake at power-up
     - The tap is charged from a divider of its own for 1 to 2 us after the VDD sense releases, and GOOD
       waits 28 to 40 us more. The datasheet keeps the 60 us rule until the monitor is in the macro.
     - monitor bench: tap_charge_time at every corner (pending datasheet-supply)
   * - X1
     - A hold anywhere from 1.5 to 2.15 V passes, yet a 20 us dip to 2.2 V at ss_cold stops both
       followers while READY stays high, and a 0.2 us dip to 1.0 V is shorter than the detector's 0.27 to
       0.32 us reaction.
     - risks READY over a wrong VOUT
     - The hold follows VDDD (2.01 V at ss_cold and 2.36 V at ff_hot, against releases of 2.22 and 2.68 V,
       in the CI run on c26c4ed).
       A fast path holds the last VDD on a capacitor, and a dip of more than about a PMOS threshold pulls
       GOOD low and VDDD_OK with it within 11 ns.
     - monitor bench: vdd_dip_reset at every corner; monitor_trip bench: vdd_good_hold
   * - X2
     - A 1 ms VDD ramp to 3.6 V at ff_hot with a 2.9 V release raises READY while VDD has 0.7 V to
       climb, and VOUT at 1 uA moves 0.35 mV against an 82 uV band.
     - blocks the ramp row as first set
     - GOOD's release delay of 28 to 40 us covers a ramp of up to 100 us. The datasheet must ask for PD
       high until VDD is final on a slower supply.
     - t_release_us printed by the monitor bench. The 100 us ramp case is not built yet
       (pending supply-order-pd-low)
   * - X3
     - A tap bypass driven by GOOD would run whenever VDDD alone is absent, 20 to 41 uA against the 3 uA
       of standby_vddd_absent.
     - blocks standby_vddd_absent
     - A one-shot started by the VDD sense's release, not by GOOD, which draws nothing once done.
     - monitor bench: tap_charge_time; standby_vddd_absent once the monitor is in the macro
   * - X4
     - A sequencer count of the tap's settling adds 7 to 8 flops that PD must not clear, about 3.5 uA of
       standby at ff_hot.
     - blocks standby_current or wake
     - No count in the sequencer; the one-shot and the release delay are in the monitor.
     - seq_bench and seq_flow unchanged; standby_current
