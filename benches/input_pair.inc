* Two macros on one sequencer, at full-scale and at small input, each with its own supplies, IBIAS
* mirror, sensor and ADC load. The full-scale macro's VDDD_OK drives the sequencer.
VREF vref 0 {vdd}

* full-scale input
VDD50 vdd50 0 {vdd}
VDDD50 vddd50 0 {vddd}
VMIRROR50 vmirror50 0 {vdd}
IS50 0 iin50 dc 50u
Xmirror50 ibias50 vmirror50 vref 0 bench_bias_mirror
Xload50 iin50 vout50 vmid50 0 bench_load
Xdut50 iin50 vout50 vmid50 ibias50 en_l pre_l vddd_ok vdd50 vddd50 0 rumba_biquad

* small input, whose 0.1 mV band shows a charge kick or a drift of VMID that does not scale with the input
VDD1 vdd1 0 {vdd}
VDDD1 vddd1 0 {vddd}
VMIRROR1 vmirror1 0 {vdd}
IS1 0 iin1 dc 1u
Xmirror1 ibias1 vmirror1 vref 0 bench_bias_mirror
Xload1 iin1 vout1 vmid1 0 bench_load
Xdut1 iin1 vout1 vmid1 ibias1 en_l pre_l vddd_ok1 vdd1 vddd1 0 rumba_biquad
