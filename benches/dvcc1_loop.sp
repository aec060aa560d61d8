* DVCC1 X-follower loop gain, Z transfer phase, Z output resistance and X-node capacitance

* supplies, IBIAS from a PMOS mirror on its own supply
Vdd vdd 0 {vdd}
Vdut vdd vdut 0
Vref vref 0 {vdd}
Iref pref 0 10u
XMr1 pref pref vref vref sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMr2 ibias pref vref vref sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
Vmid mid0 0 {vdd/2}
Rmid mid0 mid 10

* controls at their active levels
Ven en0 0 {vdd}
Ren en0 en 1k
Venb enb0 0 0
Renb enb0 enb 1k
Vpre pre0 0 0
Rpre pre0 pre 1k
Vpreb preb0 0 {vdd}
Rpreb preb0 preb 1k

* bias cell, mid-rail stand-in diode on IMID
Xbias ibias imid pb pc nb nc en enb pre preb vdd 0 bias
XMmid imid imid vdd vdd sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* DVCC1 with Y at node B level, loop opened between X and XS
Vy y0 0 dc {vdd/2-0.25} ac 0
Ry y0 y 100
Xdut y x xs zp1 zp2 zn pb pc nb nc en enb vdut 0 dvcc1
Vinj xs x dc 0 ac 0
Vir x xr 0
XR2 xr mid 0 rppd w=1e-6 l=38.3e-6

* Z outputs held at their node levels (node A, VOUT, node B)
Vzp1 zp1 za dc 0 ac 0
Vza za 0 {vdd/2+0.25}
C1 zp1 mid 4p
Vzp2 zp2 zo dc 0 ac 0
Vzo zo 0 {vdd/2-0.25}
Cadc zp2 mid 0.2p
Vzn zn zb dc 0 ac 0
Vzb zb 0 {vdd/2-0.25}
C2 zn mid 4p

* second copy, loop broken for AC only, reads the X-node capacitance apart from XS
Vycopy ycopy 0 {vdd/2-0.25}
Vmidcopy midcopy 0 {vdd/2}
Xcopy ycopy xo xso za zo zb pb pc nb nc en enb vdd 0 dvcc1
Lbreak xo xso 1
Cbreak xso 0 1
Iprobe 0 xo dc 0 ac 0
XR2copy xo midcopy 0 rppd w=1e-6 l=38.3e-6

.control
* quiescent current with Y at mid-rail
op
let vmid = v(mid0)
let ysig = vmid - 0.25
set ysig = "$&ysig"
alter vy dc = $&vmid
op
let iq = i(vdut)*1e6
echo "iq_ua = $&iq"
alter vy dc = $ysig

* loop gain
alter vinj acmag = 1
ac dec 40 1k 10g
let loop = -v(x)/v(xs)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let fu_hz = -1
meas ac fu_hz when loop_db=0
if fu_hz > 0
  meas ac phase_at_fu_deg find loop_deg at=fu_hz
  let pm = 180 + phase_at_fu_deg
  let fu_mhz = fu_hz/1e6
  echo "fu_mhz = $&fu_mhz"
  echo "pm_deg = $&pm"
end

* Z transfer at f0, sign-corrected so that 0 is ideal for Z- too
alter vinj acmag = 0
alter vy acmag = 1
ac lin 1 3.98meg 3.98meg
let zp1_deg = 180/pi*cph(i(vzp1))
let zp2_deg = 180/pi*cph(i(vzp2))
let zn_deg = 180/pi*cph(-i(vzn))
echo "zphase_deg = $&zp1_deg"
echo "zphase_deg = $&zp2_deg"
echo "zphase_deg = $&zn_deg"
let cxs = imag(-i(vinj)/v(x))/(2*pi*3.98meg)
set cxs = "$&cxs"

* X-node capacitance of the broken copy, plus the XS gate as seen in the closed loop
alter vy acmag = 0
alter iprobe acmag = 1
ac lin 1 3.98meg 3.98meg
let cx = (imag(1/v(xo))/(2*pi*3.98meg) + $cxs)*1e15
echo "cx_ff = $&cx"
alter iprobe acmag = 0

* Z output resistance at 1 kHz
alter vzp1 acmag = 1
ac lin 1 1k 1k
let rz = 1/mag(i(vzp1))/1e6
echo "rz_mohm = $&rz"
alter vzp1 acmag = 0
alter vzp2 acmag = 1
ac lin 1 1k 1k
let rz = 1/mag(i(vzp2))/1e6
echo "rz_mohm = $&rz"
alter vzp2 acmag = 0
alter vzn acmag = 1
ac lin 1 1k 1k
let rz = 1/mag(i(vzn))/1e6
echo "rz_mohm = $&rz"
.endc
.end
