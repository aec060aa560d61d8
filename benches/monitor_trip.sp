* monitor_trip: thresholds and own current of the supply monitor

* VDD sense
* VDD rises and falls over 200 us with VDDD up. The figures are read at the VDD sense's output, since GOOD
* follows it only after the release delay.
VRAMP vdd_ramp 0 pwl(0 0 10u 0 210u {vdd+0.2} 260u {vdd+0.2} 460u 0)
VRAMPD vddd_fixed 0 {vddd}
XRAMP good_r goodb_r ok_r tap_r vddd_fixed vdd_ramp 0 monitor
CTAPR tap_r 0 1.35p

* VDDD sense
* VDDD rises and falls over 200 us with VDD up since time zero, so GOOD follows the VDDD sense alone.
VDRAMP vddd_ramp 0 pwl(0 0 100u 0 300u {vddd} 350u {vddd} 550u 0)
VDRAMPD vdd_fixed 0 {vdd}
XDRAMP good_d goodb_d ok_d tap_d vddd_ramp vdd_fixed 0 monitor
CTAPD tap_d 0 1.35p

.csparam half_vdd={vdd/2}

.control
tran 20n 560u 0 100n

* VDD release and hold
* The sense's output swings from 0 V to VDD, which is above 2 V wherever it switches, so a hold under
* 1 V reads as 1 V.
meas tran vdd_on_v find v(vdd_ramp) when v(xramp.vok)=1.0 rise=1
meas tran vdd_off_v find v(vdd_ramp) when v(xramp.vok)=1.0 fall=1
let vdd_hysteresis_v = vdd_on_v - vdd_off_v
print vdd_hysteresis_v

* VDDD release and hold, at GOOD
meas tran vddd_on_v find v(vddd_ramp) when v(good_d)=$&half_vdd rise=1
meas tran vddd_off_v find v(vddd_ramp) when v(good_d)=$&half_vdd fall=1

* Own current, both pins, with VDDD settled at its level
meas tran idle_vdd avg i(vdrampd) from=320u to=350u
meas tran idle_vddd avg i(vdramp) from=320u to=350u
let monitor_current_ua = -(idle_vdd + idle_vddd) * 1e6
print monitor_current_ua
.endc
.end
