* powerup: supplies ramp with PD high, PD held for the stated minimum, then a wake at 1 uA
.include ../cells/rumba_biquad.spice
.include fixtures.inc
.include sequencer.inc

* Both supplies reach their level at 10 us, and PD falls 60 us later
VDD vdd 0 pwl(0 0 10u {vdd})
VDDD vddd 0 pwl(0 0 10u {vddd})
VREF vref 0 pwl(0 0 10u {vdd})
VMIRROR vmirror 0 pwl(0 0 10u {vdd})

* CLK and PD through kit buffers on the rising logic supply
VCLK clk_source 0 pulse(0 {vddd} 25n 1n 1n 49n 100n)
XBUFCLK clk clk_source vddd 0 sg13g2_buf_1
VPD pd_source 0 pwl(0 0 10u {vddd} 70u {vddd} 70.001u 0)
XBUFPD pd pd_source vddd 0 sg13g2_buf_1

IS 0 iin dc 1u
Xmirror ibias vmirror vref 0 bench_bias_mirror
Xload iin vout vmid 0 bench_load
Xdut iin vout vmid ibias en_l pre_l vddd_ok vdd vddd 0 rumba_biquad

.control
set wr_singlescale
tran 2n 74u 0 5n
let out = v(vout) - v(vmid)
wrdata powerup.txt v(pd) out v(ready) v(vmid) v(vdd)
.endc
.end
