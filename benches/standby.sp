* standby: supply current with PD high and CLK running
.include ../cells/rumba_biquad.spice
.include fixtures.inc
.include sequencer.inc
.include drivers.inc

VPD pd_source 0 {vddd}
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
VREF vref 0 {vdd}
VMIRROR vmirror 0 {vdd}
IS 0 iin dc 50u
Xmirror ibias vmirror vref 0 bench_bias_mirror
Xload iin vout vmid 0 bench_load
Xdut iin vout vmid ibias en_l pre_l vdd vddd 0 rumba_biquad

* The macro's pins, VDD and VDDD, and the current that its IBIAS pin draws from the mirror
.control
tran 1n 3u 0 2n
let idd = -(i(vdd) + i(vddd) + i(vmirror))
meas tran idd_avg avg idd from=2u to=3u
let ipd = idd_avg * 1e6
echo "ipd_ua = $&ipd"
.endc
.end
