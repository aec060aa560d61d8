* second_wake: wakes that follow a power-down while awake, at 50 uA and at 1 uA
.include ../cells/rumba_biquad.spice
.include fixtures.inc
.include sequencer.inc

* PD falls at 0.5 us and the macro wakes from the power-down operating point. PD then rises for
* 20 ns at 3 us while the macro is awake, and for 3 us from 9 us. Each later wake is read from PD's
* fall up to PD's next rise, or to the end of the record.
VPD pd_source 0 pwl(0 {vddd} 0.5u {vddd} 0.501u 0 3u 0 3.001u {vddd} 3.02u {vddd} 3.021u 0
+ 9u 0 9.001u {vddd} 12u {vddd} 12.001u 0)
VDDD vddd 0 {vddd}
VREF vref 0 {vdd}

* CLK (10 MHz) and PD through kit gates with 1 ns edges, on a logic supply of the bench's own
* CLK runs from 0.1 us before each wake to about 0.4 us after READY, because its edges would take most
* of the run. READY holds while CLK is stopped.
VDDDRIVE vddd_drive 0 {vddd}
VCLK clk_source 0 pulse(0 {vddd} 25n 1n 1n 49n 100n)
VCLKRUN clk_run 0 pwl(0 0 0.4u 0 0.401u {vddd} 2.2u {vddd} 2.201u 0 2.9u 0 2.901u {vddd} 4.7u {vddd} 4.701u 0
+ 11.9u 0 11.901u {vddd} 13.7u {vddd} 13.701u 0)
XCLK clk clk_source clk_run vddd_drive 0 sg13g2_and2_1
XBUFPD pd pd_source vddd_drive 0 sg13g2_buf_1

* full-scale input
VDD50 vdd50 0 {vdd}
VDDD50 vddd50 0 {vddd}
VMIRROR50 vmirror50 0 {vdd}
IS50 0 iin50 dc 50u
Xmirror50 ibias50 vmirror50 vref 0 bench_bias_mirror
Xload50 iin50 vout50 vmid50 0 bench_load
Xdut50 iin50 vout50 vmid50 ibias50 en_l pre_l vddd_ok vdd50 vddd50 0 rumba_biquad

* small input, whose 0.1 mV band shows a drift of VMID
VDD1 vdd1 0 {vdd}
VDDD1 vddd1 0 {vddd}
VMIRROR1 vmirror1 0 {vdd}
IS1 0 iin1 dc 1u
Xmirror1 ibias1 vmirror1 vref 0 bench_bias_mirror
Xload1 iin1 vout1 vmid1 0 bench_load
Xdut1 iin1 vout1 vmid1 ibias1 en_l pre_l vddd_ok1 vdd1 vddd1 0 rumba_biquad

* READY into a kit gate
XREADYLOAD ready_load ready vddd 0 sg13g2_buf_1

.control
set wr_singlescale
tran 0.5n 18u 0 5n
let out50 = v(vout50) - v(vmid50)
let out1 = v(vout1) - v(vmid1)
wrdata second_wake_50u.txt v(pd) out50 v(ready)
wrdata second_wake_1u.txt v(pd) out1 v(ready)
.endc
.end
