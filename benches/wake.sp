* wake: PD falling to VOUT settled, at 50 uA and at 1 uA, with the sequencer in d_cosim
.include ../cells/rumba_biquad.spice
.include fixtures.inc
.include sequencer.inc
.include drivers.inc

* PD falls at 1 us. The two cases share the sequencer, so they wake from the same edge, and its
* VDDD_OK comes from the full-scale macro.
VPD pd_source 0 pwl(0 {vddd} 1u {vddd} 1.001u 0)
VDDD vddd 0 {vddd}
VREF vref 0 {vdd}

* full-scale input
VDD50 vdd50 0 {vdd}
VDDD50 vddd50 0 {vddd}
VMIRROR50 vmirror50 0 {vdd}
IS50 0 iin50 dc 50u
Xmirror50 ibias50 vmirror50 vref 0 bench_bias_mirror
Xload50 iin50 vout50 vmid50 0 bench_load
Xdut50 iin50 vout50 vmid50 ibias50 en_l pre_l vddd_ok vdd50 vddd50 0 rumba_biquad

* small input, where a charge kick that does not scale with the input shows
VDD1 vdd1 0 {vdd}
VDDD1 vddd1 0 {vddd}
VMIRROR1 vmirror1 0 {vdd}
IS1 0 iin1 dc 1u
Xmirror1 ibias1 vmirror1 vref 0 bench_bias_mirror
Xload1 iin1 vout1 vmid1 0 bench_load
Xdut1 iin1 vout1 vmid1 ibias1 en_l pre_l vddd_ok1 vdd1 vddd1 0 rumba_biquad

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
