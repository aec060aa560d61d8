* DVCC2: NMOS pair, class-A PMOS X stage, one Z- output
.subckt dvcc2 Y X XS ZN PB PC NB NC EN ENB VDD VSS

* input pair and mirror
XMt tail NB VSS VSS sg13_hv_nmos w=30u l=2u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u ; 6 NB units, 60 uA
XM1 G Y tail VSS sg13_hv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 30 uA, gm/ID 11, small so that XS loads the X node lightly
XM2 D XS tail VSS sg13_hv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; matched to XM1
XM3 D D VDD VDD sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 30 uA, gm/ID 6, fast mirror pole
XM4 G D VDD VDD sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; matched to XM3

* compensation, the zero cancels the X-node pole
XRz G cz VSS rppd w=2e-6 l=13e-6 ; 1.7 kOhm, zero near 110 MHz with Cc
XCc VDD cz cap_cmim w=24e-6 l=24e-6 ; 0.87 pF, holds 60 deg at ss_cold with the cell alone, where X carries only R1

* The Z output copies the current into this capacitor, a lead that cancels the follower's lag at f0.
* A MIM part tracks Cc over the corners. With it the X node holds about 100 fF.
XCx X VSS cap_cmim w=6.6e-6 l=6.6e-6 ; 65 fF, sized so that X keeps its total as drawn

* X stage
XMx xp G VDD VDD sg13_hv_pmos w=15u l=0.45u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u ; 30 uA quiescent, 15 to 100 uA, gm/ID 5.8 at mid-scale, small gate for a far G-node pole
XMxc X PC xp VDD sg13_hv_pmos w=48u l=0.5u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u ; 3 PC units, XMx stays saturated to 80 uA at ss_cold
XMnx xn NB VSS VSS sg13_hv_nmos w=15u l=2u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u ; 3 NB units, 30 uA
XMnxc X NC xn VSS sg13_hv_nmos w=15u l=0.5u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u ; 3 NC units

* Z- output through the flip mirror
XMzf zfp G VDD VDD sg13_hv_pmos w=15u l=0.45u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u ; copy of XMx
XMzfc F PC zfp VDD sg13_hv_pmos w=48u l=0.5u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u ; copy of XMxc
XMfd fd F VSS VSS sg13_hv_nmos w=10u l=0.8u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 30 to 100 uA, gm/ID 6.6 at mid-scale, L 0.8 for flicker
XMfdc F NC fd VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; wide-swing diode, matches the drain of XMfo
XMfo fo F VSS VSS sg13_hv_nmos w=10u l=0.8u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; matched to XMfd
XMfoc ZN NC fo VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; matched to XMfdc
XMps psp PB VDD VDD sg13_hv_pmos w=48u l=2u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u ; 3 PB units, cancels the 30 uA quiescent current
XMpsc ZN PC psp VDD sg13_hv_pmos w=48u l=0.5u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u ; 3 PC units

* power-down
XMoff1 G EN VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the X stage and its copy off
XMoff2 F ENB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; parks the flip mirror at VSS

* estimated wire loads
Cest_g G VSS 10f
Cest_d D VSS 10f
Cest_xs XS VSS 5f
Cest_f F VSS 5f

.ends dvcc2
