* Loop gain at a break between the nodes drive (the amplifier's output side) and sense (its input
* side), by Middlebrook's double injection: a voltage injection and then a current injection give
* Tv and Ti, and T = (Tv Ti - 1) / (Tv + Ti + 2) holds whatever the impedances on either side.
VINJ sense drive dc 0 ac 0
IINJ 0 sense dc 0 ac 0

.control
alter vinj acmag = 1
ac dec 40 100k 3g
let tv = -v(drive)/v(sense)
set voltage_plot = $curplot
alter vinj acmag = 0

alter iinj acmag = 1
ac dec 40 100k 3g
let ti = i(vinj)/(1 - i(vinj))
let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
alter iinj acmag = 0

let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fu_hz when loop_db=0 fall=1
meas ac lag_deg find loop_deg at=fu_hz
let fu_mhz = fu_hz/1e6
* The unwrapped phase can start a turn away from zero; take the lag within one turn below zero
let pm = 180 + lag_deg + 360*floor(-lag_deg/360)
echo "fu_mhz = $&fu_mhz"
echo "pm_deg = $&pm"
.endc
