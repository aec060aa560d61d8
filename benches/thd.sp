* thd: 500 kHz input of 25 uA +- 25 uA, 0.5 Vpp at VOUT
.include awake.inc

Xdut iin vout vmid ibias en pre vddd_ok vdd vddd 0 rumba_biquad

IS 0 iin dc 25u sin(25u 25u 500k)

.control
tran 1n 10u 0 2n
let v = v(vout) - v(vmid)
wrdata thd.txt v
.endc
.end
