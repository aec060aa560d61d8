* dvcc1_loop: DVCC1 follower loop in the whole circuit, and the Z transfer of the cell on its own
.include awake.inc
.include dvcc_block.inc

* whole circuit at mid-scale, DVCC1's loop opened between X and XS with R2 in place
IS 0 iin dc 25u
Xdut iin vout vmid ibias en pre vddd_ok vdd vddd 0 drive sense x2 x2 vmid rumba_core
.include middlebrook.inc

* the cell on its own, Y at the node B level
VY y0 0 dc {vdd/2-0.25} ac 0
RY y0 y 100
VDUT vdd vdut 0
Xcell y x xs zp1 zp2 zn pb pc nb nc block_en block_enb vdut 0 dvcc1
VXS xs x dc 0 ac 0
VIX x xr 0
XR2 xr block_mid 0 rppd w=1u l=38.65u
IXFS x 0 dc 0

* Z outputs held at their node levels (node A, VOUT, node B)
VZP1 zp1 za dc 0 ac 0
VZA za 0 {vdd/2+0.25}
XC1 zp1 block_mid cap_cmim w=51.6u l=51.6u
VZP2 zp2 zo dc 0 ac 0
VZO zo 0 {vdd/2-0.25}
CADC zp2 block_mid 0.2p
VZN zn zb dc 0 ac 0
VZB zb 0 {vdd/2-0.25}
XC2 zn block_mid cap_cmim w=51.6u l=51.6u

* second copy, loop broken for AC only, reads the X-node capacitance apart from XS
VYCOPY ycopy 0 {vdd/2-0.25}
VMIDCOPY midcopy 0 {vdd/2}
Xcopy ycopy xo xso za zo zb pb pc nb nc block_en block_enb vdd 0 dvcc1
LBREAK xo xso 1
CBREAK xso 0 1
IPROBE 0 xo dc 0 ac 0
XR2COPY xo midcopy 0 rppd w=1u l=38.65u

.control
* quiescent current with Y at mid-rail
op
let ymid = v(block_mid0)
set ymid = "$&ymid"
let ysig = ymid - 0.25
set ysig = "$&ysig"
alter vy dc = $&ymid
op
let iq = i(vdut)*1e6
echo "iq_ua = $&iq"
alter vy dc = $ysig

* Z transfer at f0, sign-corrected so that 0 is ideal for Z- too
alter vy acmag = 1
ac lin 1 3.98meg 3.98meg
let zp1_deg = 180/pi*cph(i(vzp1))
let zp2_deg = 180/pi*cph(i(vzp2))
let zn_deg = 180/pi*cph(-i(vzn))
echo "zphase_deg = $&zp1_deg"
echo "zphase_deg = $&zp2_deg"
echo "zphase_deg = $&zn_deg"
let cxs = imag(-i(vxs)/v(x))/(2*pi*3.98meg)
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
alter vzn acmag = 0

* Full-scale DC point of the wake overshoot: node A at VMID + 0.75 V, node B and VOUT at VMID - 0.65 V.
* IXFS tops up R2's current to 65 uA into X whatever the corner's sheet resistance, so that the X stage
* carries 95 uA with its 30 uA of quiescent current.
let yfull = $ymid - 0.65
let afull = $ymid + 0.75
alter vy dc = $&yfull
alter vza dc = $&afull
alter vzo dc = $&yfull
alter vzb dc = $&yfull
op
let itop = -i(vix) - 65u
set itop = "$&itop"
alter ixfs dc = $itop
op

* current gains at that point, signed so that the ideal is 0 for Z- too
let ix = -i(vix) - $itop
let zerr_zp1 = (-i(vzp1)/ix - 1)*100
let zerr_zp2 = (-i(vzp2)/ix - 1)*100
let zerr_zn = (i(vzn)/ix - 1)*100
echo "zerr_zp1_pct = $&zerr_zp1"
echo "zerr_zp2_pct = $&zerr_zp2"
echo "zerr_zn_pct = $&zerr_zn"

* Z output resistance at that point, at 1 kHz
alter vzp1 acmag = 1
ac lin 1 1k 1k
let rz = 1/mag(i(vzp1))/1e6
echo "rzfs_zp1_mohm = $&rz"
alter vzp1 acmag = 0
alter vzp2 acmag = 1
ac lin 1 1k 1k
let rz = 1/mag(i(vzp2))/1e6
echo "rzfs_zp2_mohm = $&rz"
alter vzp2 acmag = 0
alter vzn acmag = 1
ac lin 1 1k 1k
let rz = 1/mag(i(vzn))/1e6
echo "rzfs_zn_mohm = $&rz"
.endc
.end
