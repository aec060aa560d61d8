* stopband: response to 1 GHz, and with VMID or node B held, to find the path that sets the floor
.include awake.inc

Xdut iin vout vmid ibias en pre vddd_ok vdd vddd 0 rumba_biquad
IS 0 iin dc 25u ac 1

* Diagnostic capacitors, 1 aF (open) in the first run. A 10 nF capacitor then holds VMID at AC ground
* against VSS, or node B against VMID, so that what is left at VOUT comes by another path.
CHOLD_MID vmid 0 1e-18
CHOLD_B xdut.xcore.b vmid 1e-18

.control
op
ac dec 20 1meg 1g
let h = v(vout) - v(vmid)
wrdata stopband_free.txt h v(vmid) v(xdut.xcore.b)-v(vmid)
meas ac pass_db find vdb(h) at=1meg
meas ac free_db find vdb(h) at=100meg
meas ac vmid_db find vdb(vmid) at=100meg
let stopband = pass_db - free_db
let vmid_ohm = 10^(vmid_db/20)
echo "stopband_100meg_db = $&stopband"
echo "vmid_100meg_ohm = $&vmid_ohm"
set passband = $&pass_db

alter chold_mid capacitance=10n
ac dec 20 1meg 1g
let h = v(vout) - v(vmid)
wrdata stopband_vmid_held.txt h
meas ac held_db find vdb(h) at=100meg
let stopband = $passband - held_db
echo "vmid_held_stopband_100meg_db = $&stopband"

alter chold_mid capacitance=1e-18
alter chold_b capacitance=10n
ac dec 20 1meg 1g
let h = v(vout) - v(vmid)
wrdata stopband_b_held.txt h
meas ac b_held_db find vdb(h) at=100meg
let stopband = $passband - b_held_db
echo "b_held_stopband_100meg_db = $&stopband"
.endc
.end
