* ac: transimpedance response of rumba_biquad
.include awake.inc

Xdut iin vout vmid ibias en pre vddd_ok vdd vddd 0 rumba_biquad

* mid-scale input with a unit AC current, so v(vout, vmid) reads in ohms
IS 0 iin dc 25u ac 1

* Newton starts at the awake operating point of the run's corner, which some mismatch samples at
* ss_cold need
.include awake_start.inc

.control
op
ac dec 40 10k 100meg
let h = v(vout) - v(vmid)
wrdata ac.txt h
.endc
.end
