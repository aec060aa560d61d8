* DVCC1: PMOS pair, class-A NMOS X stage, two Z+ and one Z- output
.subckt dvcc1 Y X XS ZP1 ZP2 ZN PB PC NB NC EN ENB VDD VSS

* input pair and mirror
XMt tail PB VDD VDD sg13_hv_pmos w=128u l=2u ng=8 as=29.12p ad=24.32p ps=163.64u pd=131.04u ; 8 PB units, 80 uA, uncascoded for headroom at ss_cold
XM1 G Y tail VDD sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 40 uA, gm/ID 5.2, small so that XS loads the X node lightly
XM2 D XS tail VDD sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; matched to XM1
XM3 D D VSS VSS sg13_hv_nmos w=5u l=0.45u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 40 uA, gm/ID 8, short for a fast mirror pole
XM4 G D VSS VSS sg13_hv_nmos w=5u l=0.45u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; matched to XM3

* compensation, the zero cancels the X-node pole
XRz G cz VSS rppd w=2e-6 l=20e-6 ; 2.6 kOhm, zero near 100 MHz with Cc
XCc cz VSS cap_cmim w=20e-6 l=20e-6 ; 0.6 pF, zero near 100 MHz, 64 deg at ss_cold as drawn

* The Z outputs copy the current into this capacitor, a lead that cancels the follower's lag at f0.
* A MIM part tracks Cc over the corners. With it the X node holds about 117 fF.
XCx X VSS cap_cmim w=5.25e-6 l=5.25e-6 ; 42 fF, sized so that X keeps its total as drawn

* X stage
XMx xn G VSS VSS sg13_hv_nmos w=3.6u l=0.6u as=1.224p ad=1.224p ps=7.88u pd=7.88u ; 30 uA quiescent, 10 to 95 uA, gm/ID 5 at mid-scale, small gate for a far G-node pole, L 0.6 for flicker
XMxc X NC xn VSS sg13_hv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u ; 16 NC units, twice the width for the drain headroom of XMx at full scale
XMpx xp PB VDD VDD sg13_hv_pmos w=48u l=2u ng=3 as=11.52p ad=11.52p ps=65.44u pd=65.44u ; 3 PB units, 30 uA, covers 20 uA of sourcing
XMpxc X PC xp VDD sg13_hv_pmos w=48u l=0.5u ng=3 as=11.52p ad=11.52p ps=65.44u pd=65.44u ; 3 PC units

* Z+ outputs, exact copies of the X stage
XMz1 z1n G VSS VSS sg13_hv_nmos w=3.6u l=0.6u as=1.224p ad=1.224p ps=7.88u pd=7.88u ; copy of XMx
XMz1c ZP1 NC z1n VSS sg13_hv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u ; copy of XMxc
XMpz1 z1p PB VDD VDD sg13_hv_pmos w=48u l=2u ng=3 as=11.52p ad=11.52p ps=65.44u pd=65.44u ; copy of XMpx
XMpz1c ZP1 PC z1p VDD sg13_hv_pmos w=48u l=0.5u ng=3 as=11.52p ad=11.52p ps=65.44u pd=65.44u ; copy of XMpxc
XMz2 z2n G VSS VSS sg13_hv_nmos w=3.6u l=0.6u as=1.224p ad=1.224p ps=7.88u pd=7.88u ; copy of XMx
XMz2c ZP2 NC z2n VSS sg13_hv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u ; copy of XMxc
XMpz2 z2p PB VDD VDD sg13_hv_pmos w=48u l=2u ng=3 as=11.52p ad=11.52p ps=65.44u pd=65.44u ; copy of XMpx
XMpz2c ZP2 PC z2p VDD sg13_hv_pmos w=48u l=0.5u ng=3 as=11.52p ad=11.52p ps=65.44u pd=65.44u ; copy of XMpxc

* Z- output through the flip mirror
XMzf zfn G VSS VSS sg13_hv_nmos w=3.6u l=0.6u as=1.224p ad=1.224p ps=7.88u pd=7.88u ; copy of XMx
XMzfc F NC zfn VSS sg13_hv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u ; copy of XMxc
XMfd fd F VDD VDD sg13_hv_pmos w=16u l=0.6u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 30 to 95 uA, twice the area for the Z- copy error
XMfdc F PC fd VDD sg13_hv_pmos w=48u l=0.5u ng=3 as=11.52p ad=11.52p ps=65.44u pd=65.44u ; wide-swing diode, matches the drain of XMfo
XMfo fo F VDD VDD sg13_hv_pmos w=16u l=0.6u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; matched to XMfd
XMfoc ZN PC fo VDD sg13_hv_pmos w=48u l=0.5u ng=3 as=11.52p ad=11.52p ps=65.44u pd=65.44u ; matched to XMfdc
XMns nsn NB VSS VSS sg13_hv_nmos w=15u l=2u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u ; 3 NB units, cancels the 30 uA quiescent current
XMnsc ZN NC nsn VSS sg13_hv_nmos w=15u l=0.5u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u ; 3 NC units

* power-down
XMoff1 G ENB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the X stage and its copies off
XMoff2 F EN VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; parks the flip mirror at VDD

* estimated wire loads
Cest_g G VSS 10f
Cest_d D VSS 10f
Cest_xs XS VSS 5f
Cest_f F VSS 5f

.ends dvcc1
