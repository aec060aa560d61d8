* standby: supply current with PD high and CLK running, gate-level sequencer
.include ../cells/rumba_biquad.spice
.include ../build/flow/rumba_seq.spice
.include fixtures.inc
.include drivers.inc

VPD pd_source 0 {vddd}
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
VREF vref 0 {vdd}
VMIRROR vmirror 0 {vdd}
Xmirror ibias vmirror vref 0 bench_bias_mirror
Xload iin vout vmid 0 bench_load
Xdut iin vout vmid ibias en_l pre_l vddd_ok vdd vddd 0 rumba_biquad

* Sensor on a supply of its own
* The hold cell sinks the sensor's current to VSS in power-down, so it shows in no supply pin of
* the macro. Its own source reads it.
VSENSOR vsensor 0 {vdd}
IS vsensor iin dc 50u

* Sequencer
* The routed netlist as the kit's cells, on the macro's own VDDD, so that its clock gate and
* leakage count in the standby current. READY drives a kit buffer of the next stage.
Xseq clk pd vddd_ok en_l pre_l ready vddd 0 rumba_seq
XREADYLOAD ready_seen ready vddd_drive 0 sg13g2_buf_1

* The macro's pins, VDD and VDDD, and the current that its IBIAS pin draws from the mirror
.control
tran 1n 3u 0 2n
let idd = -(i(vdd) + i(vddd) + i(vmirror))
let iddd = -i(vddd)
let isensor = -i(vsensor)
meas tran idd_avg avg idd from=2u to=3u
meas tran iddd_avg avg iddd from=2u to=3u
meas tran isensor_avg avg isensor from=2u to=3u

* Power-down state
* The current only counts with the logic held in reset and its clock stopped, and an output
* left floating would sit between the rails, so ipd_ua is printed only when every one is there.
* VDDD_OK must read good, so that the reset is PD's alone.
meas tran logic_v avg v(vddd) from=2u to=3u
meas tran en_max max v(en_l) from=2u to=3u
meas tran ready_max max v(ready) from=2u to=3u
meas tran pre_min min v(pre_l) from=2u to=3u
meas tran gclk_max max v(xseq.gated_clock) from=2u to=3u
meas tran ok_min min v(vddd_ok) from=2u to=3u
let held = en_max lt 0.1*logic_v & ready_max lt 0.1*logic_v & pre_min gt 0.9*logic_v & gclk_max lt 0.1*logic_v & ok_min gt 0.9*logic_v
if held
  let ipd = idd_avg * 1e6
  let ipd_logic = iddd_avg * 1e6
  let isensor_ua = isensor_avg * 1e6
  echo "ipd_ua = $&ipd"
  echo "ipd_vddd_ua = $&ipd_logic"
  echo "isensor_ua = $&isensor_ua"
else
  echo "standby: the sequencer is not in its power-down state (EN $&en_max V, PRE $&pre_min V, READY $&ready_max V, gated clock $&gclk_max V, VDDD_OK $&ok_min V)"
end
.endc
.end
