* monitor: timers and fast path of the supply monitor, and VDDD_OK without VDD
.include ../cells/midrail.spice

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
tran 20n 110u 0 100n

* Timers, from the VDD sense's release
meas tran t_charge trig v(xstep.charge) val=$&half_vdd rise=1 targ v(xstep.charge) val=$&half_vdd fall=1
meas tran t_release trig v(xstep.vok) val=$&half_vdd rise=1 targ v(good_s) val=$&half_vdd rise=1
meas tran tap_charged find v(tap_s) when v(xstep.charge)=$&half_vdd fall=1
meas tran tap_settled avg v(tap_s) from=55u to=59u
let tap_step_mv = (tap_settled - tap_charged) * 1e3
print tap_step_mv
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

.endc
.end
