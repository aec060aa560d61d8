* DVCC1: PMOS pair, class-A NMOS X stage, two Z+ and one Z- output
.subckt dvcc1 Y X XS ZP1 ZP2 ZN PB PC NB NC EN ENB VDD VSS

* input pair and mirror
XMt tail PB VDD VDD sg13_hv_pmos w=128u l=2u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u ; 8 PB units, 80 uA, uncascoded for headroom at ss_cold
XM1 G Y tail VDD sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; 40 uA, gm/ID 9.8, sets the loop gain with Cc
XM2 D XS tail VDD sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; matched to XM1
XM3 D D VSS VSS sg13_hv_nmos w=11u l=0.8u ng=2 as=3.74p ad=2.09p ps=23.36u pd=11.76u ; 40 uA, gm/ID 8, short for a fast mirror pole
XM4 G D VSS VSS sg13_hv_nmos w=11u l=0.8u ng=2 as=3.74p ad=2.09p ps=23.36u pd=11.76u ; matched to XM3

* compensation, the zero cancels the X-node pole
XRz G cz VSS rppd w=2e-6 l=5.5e-6
XCc cz VSS cap_cmim w=23e-6 l=23e-6

* X stage
XMx xn G VSS VSS sg13_hv_nmos w=20u l=0.8u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; 40 uA quiescent, 20 to 105 uA, gm/ID 10
XMxc X NC xn VSS sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; 2x NC density keeps XMx saturated at 105 uA
XMpx xp PB VDD VDD sg13_hv_pmos w=64u l=2u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u ; 4 PB units, 40 uA
XMpxc X PC xp VDD sg13_hv_pmos w=64u l=0.5u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u ; 4 PC units

* Z+ outputs, exact copies of the X stage
XMz1 z1n G VSS VSS sg13_hv_nmos w=20u l=0.8u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; copy of XMx
XMz1c ZP1 NC z1n VSS sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; copy of XMxc
XMpz1 z1p PB VDD VDD sg13_hv_pmos w=64u l=2u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u ; copy of XMpx
XMpz1c ZP1 PC z1p VDD sg13_hv_pmos w=64u l=0.5u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u ; copy of XMpxc
XMz2 z2n G VSS VSS sg13_hv_nmos w=20u l=0.8u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; copy of XMx
XMz2c ZP2 NC z2n VSS sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; copy of XMxc
XMpz2 z2p PB VDD VDD sg13_hv_pmos w=64u l=2u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u ; copy of XMpx
XMpz2c ZP2 PC z2p VDD sg13_hv_pmos w=64u l=0.5u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u ; copy of XMpxc

* Z- output through the flip mirror
XMzf zfn G VSS VSS sg13_hv_nmos w=20u l=0.8u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; copy of XMx
XMzfc F NC zfn VSS sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; copy of XMxc
XMfd fd F VDD VDD sg13_hv_pmos w=11u l=0.45u ng=2 as=3.74p ad=2.09p ps=23.36u pd=11.76u ; 40 uA, gm/ID 6, short for a fast flip node
XMfdc F PC fd VDD sg13_hv_pmos w=64u l=0.5u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u ; wide-swing diode, matches the drain of XMfo
XMfo fo F VDD VDD sg13_hv_pmos w=11u l=0.45u ng=2 as=3.74p ad=2.09p ps=23.36u pd=11.76u ; matched to XMfd
XMfoc ZN PC fo VDD sg13_hv_pmos w=64u l=0.5u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u ; matched to XMfdc
XMns nsn NB VSS VSS sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 4 NB units, cancels the 40 uA quiescent current
XMnsc ZN NC nsn VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; 4 NC units

* power-down
XMoff1 G ENB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the X stage and its copies off
XMoff2 F EN VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; parks the flip mirror at VDD

.ends dvcc1
