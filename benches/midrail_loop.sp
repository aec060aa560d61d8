* midrail_loop: mid-rail buffer loop in the whole circuit, broken between VMID and FB
.include awake.inc

* The buffer drives every return of the filter, so the whole circuit at mid-scale is its load.
IS 0 iin dc 25u
Xdut iin vout vmid ibias en pre vddd_ok vdd vddd 0 x1 x1 x2 x2 sense rumba_core
VDRIVE vmid drive 0
.include middlebrook.inc
.end
