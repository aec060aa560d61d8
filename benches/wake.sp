* wake: PD falling to VOUT settled, at 50 uA and at 1 uA, with the sequencer in d_cosim
.include ../cells/rumba_biquad.spice
.include fixtures.inc
.include sequencer.inc
.include drivers.inc
.include input_pair.inc

* PD falls at 1 us, and both macros wake from the same edge
VPD pd_source 0 pwl(0 {vddd} 1u {vddd} 1.001u 0)
VDDD vddd 0 {vddd}

.control
set wr_singlescale
tran 0.5n 10u 0 1n
let out50 = v(vout50) - v(vmid50)
let out1 = v(vout1) - v(vmid1)
let idd50 = -(i(vdd50) + i(vddd50) + i(vmirror50))
let idd1 = -(i(vdd1) + i(vddd1) + i(vmirror1))
wrdata wake_50u.txt v(pd) out50 v(ready) idd50
wrdata wake_1u.txt v(pd) out1 v(ready) idd1
.endc
.end
