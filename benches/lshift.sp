* lshift delay and leakage, the VDDD-good detector's thresholds, and the state held without VDDD

* Supplies
VDDSRC vdd_src 0 {vdd}
RVDD vdd_src vdd 1
VDDDSRC vddd_src 0 {vddd}
RVDDD vddd_src vddd 1
VDET vdd_detector 0 {vdd}

* Drive through a kit buffer
VIN in_src 0 pwl(0 0 100n 0 101n {vddd} 301n {vddd} 302n 0)
RIN in_src in 1k
XDRIVE a in vddd 0 sg13g2_buf_1

XGOOD good goodb goodl vddd vdd_detector 0 vgood
XDUT a y yb good goodb 0 vddd vdd 0 lshift
CY y 0 0.1p
CYB yb 0 0.1p
CGOODL goodl 0 10f

* VDDD absent
* EN's shifter and PRE's, on a VDD of their own
VABSENT vdd_absent 0 {vdd}
XGOODOFF good_off goodb_off goodl_off 0 vdd_absent 0 vgood
XHELDLOW 0 y_low yb_low good_off goodb_off 0 0 vdd_absent 0 lshift
XHELDHIGH 0 y_high yb_high good_off 0 goodb_off 0 vdd_absent 0 lshift
CYLOW y_low 0 0.1p
CYHIGH y_high 0 0.1p

* Detector thresholds
* VDDD ramps over 1 ms each way, slow against the detector.
VRAMP vddd_ramp 0 pwl(0 0 500n 0 1.0005m {vddd} 1.01m {vddd} 2.01m 0)
VRAMPVDD vdd_ramp 0 {vdd}
XGOODRAMP good_ramp goodb_ramp goodl_ramp vddd_ramp vdd_ramp 0 vgood

.csparam half_in={vddd/2}
.csparam half_out={vdd/2}

.tran 0.05n 500n

.control
run

* Delays, input 50% to output 50%
meas tran y_rise trig v(a) val=$&half_in rise=1 targ v(y) val=$&half_out rise=1
meas tran y_fall trig v(a) val=$&half_in fall=1 targ v(y) val=$&half_out fall=1
meas tran yb_fall trig v(a) val=$&half_in rise=1 targ v(yb) val=$&half_out fall=1
meas tran yb_rise trig v(a) val=$&half_in fall=1 targ v(yb) val=$&half_out rise=1
let t_delay_ns = 1e9 * max(max(y_rise, y_fall), max(yb_rise, yb_fall))

* Static VDD current with A high, then low
meas tran i_high avg i(VDDSRC) from=250n to=295n
meas tran i_low avg i(VDDSRC) from=450n to=495n
let ileak_na = -1e9 * min(i_high, i_low)

* Detector current with VDDD present and absent
meas tran i_present avg i(VDET) from=250n to=495n
meas tran i_absent avg i(VABSENT) from=250n to=495n
let idetector_na = -1e9 * i_present
let iabsent_na = -1e9 * i_absent

* Held state
meas tran low_max max v(y_low) from=250n to=495n
meas tran high_min min v(y_high) from=250n to=495n
meas tran goodl_min min v(goodl) from=250n to=495n
let held_low_v = low_max
let held_high_v = high_min
let goodl_v = goodl_min

print t_delay_ns
print ileak_na
print idetector_na
print iabsent_na
print held_low_v
print held_high_v
print goodl_v

* Thresholds
tran 100n 2.01m 0 500n
meas tran vddd_on_v find v(vddd_ramp) when v(good_ramp)=$&half_out rise=1
meas tran vddd_off_v find v(vddd_ramp) when v(good_ramp)=$&half_out fall=1
.endc

.end
