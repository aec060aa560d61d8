* dvcc2_loop: DVCC2 follower loop in the whole circuit, and the Z transfer of the cell on its own
.include awake.inc
.include dvcc_block.inc

* whole circuit at mid-scale, DVCC2's loop opened between X and XS with R1 in place
IS 0 iin dc 25u
Xdut iin vout vmid ibias en pre vddd_ok vdd vddd 0 x1 x1 drive sense vmid rumba_core
.include middlebrook.inc

* the cell on its own, Y at the node A level
VY y0 0 dc {vdd/2+0.25} ac 0
RY y0 y 100
VDUT vdd vdut 0
Xcell y x xs zn pb pc nb nc block_en block_enb vdut 0 dvcc2
VXS xs x dc 0 ac 0
VIX x xr 0
XR1 xr block_mid 0 rppd w=1u l=38.65u
IXFS x 0 dc 0

* Z output held at the node B level
VZN zn zb dc 0 ac 0
VZB zb 0 {vdd/2-0.25}
XC2 zn block_mid cap_cmim w=51.6u l=51.6u

* second copy, loop broken for AC only, reads the X-node capacitance apart from XS
VYCOPY ycopy 0 {vdd/2+0.25}
VMIDCOPY midcopy 0 {vdd/2}
Xcopy ycopy xo xso zb pb pc nb nc block_en block_enb vdd 0 dvcc2
LBREAK xo xso 1
CBREAK xso 0 1
IPROBE 0 xo dc 0 ac 0
XR1COPY xo midcopy 0 rppd w=1u l=38.65u

.control
* quiescent current with Y at mid-rail
op
let ymid = v(block_mid0)
set ymid = "$&ymid"
let ysig = ymid + 0.25
set ysig = "$&ysig"
alter vy dc = $&ymid
op
let iq = i(vdut)*1e6
echo "iq_ua = $&iq"
alter vy dc = $ysig

* Z transfer at f0, sign-corrected so that 0 is ideal
alter vy acmag = 1
ac lin 1 3.98meg 3.98meg
let zn_deg = 180/pi*cph(-i(vzn))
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
alter vzn acmag = 1
ac lin 1 1k 1k
let rz = 1/mag(i(vzn))/1e6
echo "rz_mohm = $&rz"
alter vzn acmag = 0

* Full-scale DC point of the wake overshoot: Y and X on node A at VMID + 0.75 V, Z- on node B at
* VMID - 0.65 V. IXFS trims the current out of X to 65 uA whatever the corner's sheet resistance, so
* that the X stage sources 95 uA against its 30 uA sink.
let yfull = $ymid + 0.75
let bfull = $ymid - 0.65
alter vy dc = $&yfull
alter vzb dc = $&bfull
op
let itop = 65u - i(vix)
set itop = "$&itop"
alter ixfs dc = $itop
op

* current gain at that point, signed so that the ideal is 0
let ix = i(vix) + $itop
let zerr_zn = (-i(vzn)/ix - 1)*100
echo "zerr_zn_pct = $&zerr_zn"

* Z output resistance at that point, at 1 kHz
alter vzn acmag = 1
ac lin 1 1k 1k
let rz = 1/mag(i(vzn))/1e6
echo "rzfs_zn_mohm = $&rz"
.endc
.end
