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
let f = real(frequency)
let points = length(f)

* Every 0 dB crossing, with the phase margin there. In the whole circuit a filter's own loop can
* share the break and add a crossing below the follower's, so the follower's margin is the one at
* the last falling crossing, where the filter's capacitors have closed its loop.
let count = 0
let pm = 0
let fu_mhz = 0
let k = 1
while k < points
  let before = loop_db[k-1]
  let after = loop_db[k]
  if (before ge 0) ne (after ge 0)
    let share = before/(before - after)
    let fc = f[k-1]*(f[k]/f[k-1])^share
    let lag = loop_deg[k-1] + share*(loop_deg[k] - loop_deg[k-1])
    let margin = 180 + lag + 360*floor(-lag/360)
    let count = count + 1
    let fc_mhz = fc/1e6
    set index = "$&count"
    echo "crossing{$index}_mhz = $&fc_mhz"
    echo "crossing{$index}_pm_deg = $&margin"
    if after lt 0
      let pm = margin
      let fu_mhz = fc_mhz
    end
  end
  let k = k + 1
end
echo "crossings = $&count"

* Loop gain wherever the phase passes -180 deg below the follower's crossing; a positive value is
* the gain that may be lost before the loop would oscillate there
let k = 1
while k < points
  let turn_before = floor((loop_deg[k-1] + 180)/360)
  let turn_after = floor((loop_deg[k] + 180)/360)
  if (turn_before ne turn_after) and (f[k] lt fu_mhz*1e6)
    let phase_mhz = f[k]/1e6
    let gain_db = loop_db[k]
    echo "phase180_mhz = $&phase_mhz"
    echo "phase180_gain_db = $&gain_db"
  end
  let k = k + 1
end
echo "fu_mhz = $&fu_mhz"
echo "pm_deg = $&pm"
.endc
