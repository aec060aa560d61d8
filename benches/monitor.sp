* monitor: thresholds, timers, the fast path and the current of the supply monitor
.include ../cells/midrail.spice

* Thresholds
* VDD rises and falls over 500 us with VDDD up, and VDDD over 200 us with VDD up, slow against the
* monitor's own lag. The VDD figures are read at the VDD sense's output, since GOOD follows it after
* the release delay.
VRAMP vdd_ramp 0 pwl(0 0 10u 0 510u {vdd+0.2} 560u {vdd+0.2} 1.06m 0)
VRAMPD vddd_ramp_fixed 0 {vddd}
XRAMP good_r goodb_r ok_r tap_r vddd_ramp_fixed vdd_ramp 0 monitor
CTAPR tap_r 0 1.35p
VDRAMP vddd_ramp 0 pwl(0 0 400u 0 600u {vddd} 650u {vddd} 850u 0)
VDRAMPD vdd_fixed 0 {vdd}
XDRAMP good_d goodb_d ok_d tap_d vddd_ramp vdd_fixed 0 monitor
CTAPD tap_d 0 1.35p

* Timers and the fast path
* VDD comes up in 1 us with VDDD up and the mid-rail divider on the tap. Once GOOD is high, VDD dips to
* 1.0 V for 0.2 us.
VSTEP vdd_step 0 pwl(0 0 2u 0 3u {vdd} 60u {vdd} 60.02u 1.0 60.22u 1.0 60.24u {vdd})
VSTEPD vddd_step 0 {vddd}
XSTEP good_s goodb_s ok_s tap_s vddd_step vdd_step 0 monitor
XMID vmid_s fb_s tap_s imid_s 0 vdd_step vdd_step 0 midrail

* VDD absent, VDDD up
VABSENTD vddd_absent 0 {vddd}
XABSENT good_a goodb_a ok_a tap_a vddd_absent 0 0 monitor
CTAPA tap_a 0 1.35p

.csparam half_vdd={vdd/2}
.csparam half_vddd={vddd/2}
.csparam vddd_level={vddd}
.csparam dip_start={0.9*vdd}

.control
tran 20n 1.1m 0 100n

* VDD sense
* The sense's output swings from 0 V to VDD, which is above 2 V wherever it switches, so a hold under
* 1 V reads as 1 V.
meas tran vdd_on_v find v(vdd_ramp) when v(xramp.vok)=1.0 rise=1
meas tran vdd_off_v find v(vdd_ramp) when v(xramp.vok)=1.0 fall=1
let vdd_hysteresis_v = vdd_on_v - vdd_off_v
print vdd_hysteresis_v

* VDDD sense, at GOOD
meas tran vddd_on_v find v(vddd_ramp) when v(good_d)=$&half_vdd rise=1
meas tran vddd_off_v find v(vddd_ramp) when v(good_d)=$&half_vdd fall=1

* Timers, from the VDD sense's release
meas tran t_charge trig v(xstep.charge) val=$&half_vdd rise=1 targ v(xstep.charge) val=$&half_vdd fall=1
meas tran t_release trig v(xstep.vok) val=$&half_vdd rise=1 targ v(good_s) val=$&half_vdd rise=1
let t_charge_us = t_charge * 1e6
let t_release_us = t_release * 1e6
print t_charge_us t_release_us

* Fast path: VDDD_OK falls during the 0.2 us dip, timed from VDD at 90%, and GOOD returns after the
* release delay
meas tran t_dip trig v(vdd_step) val=$&dip_start fall=1 td=59u targ v(ok_s) val=$&half_vddd fall=1 td=59u
meas tran t_back trig v(vdd_step) val=2.0 rise=1 td=60u targ v(good_s) val=$&half_vdd rise=1 td=60u
let t_dip_ns = t_dip * 1e9
let t_dip_release_us = t_back * 1e6
print t_dip_ns t_dip_release_us

* VDDD_OK with VDD absent, as a fraction of VDDD
meas tran ok_absent avg v(ok_a) from=100u to=110u
let vddd_ok_absent = ok_absent / $&vddd_level
print vddd_ok_absent

* Own current, both pins, with VDDD settled at its level
meas tran idle_vdd avg i(vdrampd) from=630u to=650u
meas tran idle_vddd avg i(vdramp) from=630u to=650u
let monitor_current_ua = -(idle_vdd + idle_vddd) * 1e6
print monitor_current_ua
.endc
.end
