* DVCC2: NMOS pair, class-A PMOS X stage, one Z- output
.subckt dvcc2 Y X XS ZN PB PC NB NC EN ENB VDD VSS

* input pair and mirror
XMt tail NB VSS VSS sg13_hv_nmos w=30u l=2u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u ; 6 NB units
XM1 G Y tail VSS sg13_hv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; small; light load on X
XM2 D XS tail VSS sg13_hv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM3 D D VDD VDD sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; short for a fast mirror pole
XM4 G D VDD VDD sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* compensation
XRz G cz VSS rppd w=2e-6 l=13e-6
XCc VDD cz cap_cmim w=24e-6 l=24e-6 ; large; cell-alone stability

* X node capacitor, lead at f0
XCx X VSS cap_cmim w=8.1e-6 l=8.1e-6

* X stage
XMx xp G VDD VDD sg13_hv_pmos w=15u l=0.9u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u ; L 0.9 for flicker
XMxc X PC xp VDD sg13_hv_pmos w=48u l=0.5u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u ; 3 PC units
XMnx xn NB VSS VSS sg13_hv_nmos w=15u l=2u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u ; 3 NB units
XMnxc X NC xn VSS sg13_hv_nmos w=15u l=0.5u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u ; 3 NC units

* Z- output, a copy of the X stage into the flip mirror
XMzf zfp G VDD VDD sg13_hv_pmos w=15u l=0.9u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMzfc F PC zfp VDD sg13_hv_pmos w=48u l=0.5u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
XMfd fd F VSS VSS sg13_hv_nmos w=10u l=0.8u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; L 0.8 for flicker
XMfdc F NC fd VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; wide-swing diode
XMfo fo F VSS VSS sg13_hv_nmos w=10u l=0.8u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMfoc ZN NC fo VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMps psp PB VDD VDD sg13_hv_pmos w=48u l=2u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u ; 3 PB units; cancels quiescent
XMpsc ZN PC psp VDD sg13_hv_pmos w=48u l=0.5u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u

* power-down
XMoff1 G EN VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff2 F ENB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends dvcc2
