* lshift delay and leakage

* Supplies
VDDSRC vdd_src 0 {vdd}
RVDD vdd_src vdd 1
VDDDSRC vddd_src 0 {vddd}
RVDDD vddd_src vddd 1

* Drive through a kit buffer
VIN in_src 0 pulse(0 {vddd} 100n 1n 1n 200n 1u)
RIN in_src in 1k
XDRIVE a in vddd 0 sg13g2_buf_1

XDUT a y yb vddd vdd 0 lshift
CY y 0 0.1p
CYB yb 0 0.1p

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

print t_delay_ns
print ileak_na
.endc

.end
