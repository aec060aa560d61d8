* offset: output offset of rumba_biquad at zero input
.include awake.inc

Xdut iin vout vmid ibias en pre vddd_ok vdd vddd 0 rumba_biquad

IS 0 iin dc 0

* Newton starts at the awake operating point of the run's corner, which some mismatch samples at
* ss_cold need
.include awake_start.inc

.control
tran 1n 2u 0 5n
meas tran vout_avg avg v(vout) from=1.5u to=2u
meas tran vmid_avg avg v(vmid) from=1.5u to=2u
let vos = (vout_avg - vmid_avg) * 1000
echo "vos_mv = $&vos"
.endc
.end
