* second_wake: wakes that follow a power-down while awake, at 50 uA and at 1 uA
.include ../cells/rumba_biquad.spice
.include fixtures.inc
.include sequencer.inc
.include input_pair.inc

* PD falls at 0.5 us and the macro wakes from the power-down operating point. PD then rises for
* 20 ns at 3 us while the macro is awake, and for 3 us from 12 us. Each later wake is read for about
* 9 us, as the wake bench reads the first, from PD's fall up to PD's next rise or the end of the record.
VPD pd_source 0 pwl(0 {vddd} 0.5u {vddd} 0.501u 0 3u 0 3.001u {vddd} 3.02u {vddd} 3.021u 0
+ 12u 0 12.001u {vddd} 15u {vddd} 15.001u 0)
VDDD vddd 0 {vddd}

* CLK (10 MHz) and PD through kit gates with 1 ns edges, on a logic supply of the bench's own
* CLK runs from 0.1 us before each wake to about 0.4 us after READY, because its edges would take most
* of the run. READY holds while CLK is stopped.
VDDDRIVE vddd_drive 0 {vddd}
VCLK clk_source 0 pulse(0 {vddd} 25n 1n 1n 49n 100n)
VCLKRUN clk_run 0 pwl(0 0 0.4u 0 0.401u {vddd} 2.2u {vddd} 2.201u 0 2.9u 0 2.901u {vddd} 4.7u {vddd} 4.701u 0
+ 14.9u 0 14.901u {vddd} 16.7u {vddd} 16.701u 0)
XCLK clk clk_source clk_run vddd_drive 0 sg13g2_and2_1
XBUFPD pd pd_source vddd_drive 0 sg13g2_buf_1

* READY into a kit gate
XREADYLOAD ready_load ready vddd 0 sg13g2_buf_1

.control
set wr_singlescale
tran 0.5n 24u 0 5n
let out50 = v(vout50) - v(vmid50)
let out1 = v(vout1) - v(vmid1)
wrdata second_wake_50u.txt v(pd) out50 v(ready)
wrdata second_wake_1u.txt v(pd) out1 v(ready)
.endc
.end
