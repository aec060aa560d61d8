* supply: VDD up before VDDD, then a VDDD dropout while awake, each followed by a wake at 1 uA
.include ../cells/rumba_biquad.spice
.include fixtures.inc
.include sequencer.inc

* Supplies
* VDD is up at 10 us with VDDD at 0 V. VDDD follows from 16 to 20 us, PD falls 60 us later, and
* VDDD drops to 0 V for 20 us from 88 us while the macro is awake.
VDD vdd 0 pwl(0 0 10u {vdd})
VDDD vddd 0 pwl(0 0 16u 0 20u {vddd} 88u {vddd} 88.5u 0 108.5u 0 109u {vddd})
VREF vref 0 pwl(0 0 10u {vdd})
VMIRROR vmirror 0 pwl(0 0 10u {vdd})

* CLK and PD through kit gates on the macro's VDDD
* CLK stops from 24 to 79 us, where PD is high and the clock gate holds it off anyway, because
* its edges would take most of the run.
VCLK clk_source 0 pulse(0 {vddd} 25n 1n 1n 49n 100n)
VCLKRUN clk_run 0 pwl(0 {vddd} 24u {vddd} 24.001u 0 79u 0 79.001u {vddd})
XCLK clk clk_source clk_run vddd 0 sg13g2_and2_1
VPD pd_source 0 pwl(0 {vddd} 80u {vddd} 80.001u 0)
XBUFPD pd pd_source vddd 0 sg13g2_buf_1

IS 0 iin dc 1u
Xmirror ibias vmirror vref 0 bench_bias_mirror
Xload iin vout vmid 0 bench_load
Xdut iin vout vmid ibias en_l pre_l vddd_ok vdd vddd 0 rumba_biquad

.csparam half_vdd={vdd/2}
.csparam half_vddd={vddd/2}

.control
set wr_singlescale
tran 2n 117u 0 5n

* Macro's pins with VDDD absent
let idd = -(i(vdd) + i(vddd) + i(vmirror))
meas tran idd_absent avg idd from=12u to=16u
meas tran idd_absent_late avg idd from=14u to=16u
let idd_vddd_absent_ua = idd_absent * 1e6
print idd_vddd_absent_ua

* Detector delay on the dropout
meas tran t_detect trig v(vddd) val=$&half_vddd fall=1 td=80u targ v(xdut.xcore.good) val=$&half_vdd fall=1 td=80u
let t_detect_us = t_detect * 1e6
print t_detect_us

let out = v(vout) - v(vmid)
wrdata supply.txt v(vddd) v(pd) out v(ready)
.endc
.end
