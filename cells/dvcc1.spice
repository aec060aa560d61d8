* DVCC1: PMOS pair, class-A NMOS X stage, two Z+ and one Z- output
.subckt dvcc1 Y X XS ZP1 ZP2 ZN PB PC NB NC EN ENB VDD VSS

* input pair and mirror
XMt tail PB VDD VDD sg13_hv_pmos w=128u l=2u ng=8 as=29.12p ad=24.32p ps=163.64u pd=131.04u ; 8 PB units, uncascoded for headroom
XM1 G Y tail VDD sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; small; light load on X
XM2 D XS tail VDD sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM3 D D VSS VSS sg13_hv_nmos w=5u l=0.45u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u ; short for a fast mirror pole
XM4 G D VSS VSS sg13_hv_nmos w=5u l=0.45u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u

* compensation
XRz G cz VSS rppd w=2e-6 l=17e-6
XCc cz VSS cap_cmim w=22e-6 l=22e-6

* X node capacitor, lead at f0
XCx X VSS cap_cmim w=5.45e-6 l=5.45e-6

* X stage
XMx xn G VSS VSS sg13_hv_nmos w=7.2u l=1.2u ng=2 as=2.448p ad=1.368p ps=15.76u pd=7.96u ; long for flicker; W/L 6
XMxc X NC xn VSS sg13_hv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u ; wide; XMx headroom
XMpx xp PB VDD VDD sg13_hv_pmos w=48u l=2u ng=3 as=11.52p ad=11.52p ps=65.44u pd=65.44u ; 3 PB units
XMpxc X PC xp VDD sg13_hv_pmos w=48u l=0.5u ng=3 as=11.52p ad=11.52p ps=65.44u pd=65.44u ; 3 PC units

* Z+ outputs, copies of the X stage
XMz1 z1n G VSS VSS sg13_hv_nmos w=7.2u l=1.2u ng=2 as=2.448p ad=1.368p ps=15.76u pd=7.96u
XMz1c ZP1 NC z1n VSS sg13_hv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XMpz1 z1p PB VDD VDD sg13_hv_pmos w=48u l=2u ng=3 as=11.52p ad=11.52p ps=65.44u pd=65.44u
XMpz1c ZP1 PC z1p VDD sg13_hv_pmos w=48u l=0.5u ng=3 as=11.52p ad=11.52p ps=65.44u pd=65.44u
XMz2 z2n G VSS VSS sg13_hv_nmos w=7.2u l=1.2u ng=2 as=2.448p ad=1.368p ps=15.76u pd=7.96u
XMz2c ZP2 NC z2n VSS sg13_hv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XMpz2 z2p PB VDD VDD sg13_hv_pmos w=48u l=2u ng=3 as=11.52p ad=11.52p ps=65.44u pd=65.44u
XMpz2c ZP2 PC z2p VDD sg13_hv_pmos w=48u l=0.5u ng=3 as=11.52p ad=11.52p ps=65.44u pd=65.44u

* Z- output, a copy of the X stage into the flip mirror
XMzf zfn G VSS VSS sg13_hv_nmos w=7.2u l=1.2u ng=2 as=2.448p ad=1.368p ps=15.76u pd=7.96u
XMzfc F NC zfn VSS sg13_hv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XMfd fd F VDD VDD sg13_hv_pmos w=16u l=0.6u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; twice the area for Z- matching
XMfdc F PC fd VDD sg13_hv_pmos w=48u l=0.5u ng=3 as=11.52p ad=11.52p ps=65.44u pd=65.44u ; wide-swing diode
XMfo fo F VDD VDD sg13_hv_pmos w=16u l=0.6u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMfoc ZN PC fo VDD sg13_hv_pmos w=48u l=0.5u ng=3 as=11.52p ad=11.52p ps=65.44u pd=65.44u
XMns nsn NB VSS VSS sg13_hv_nmos w=15u l=2u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u ; 3 NB units; cancels quiescent
XMnsc ZN NC nsn VSS sg13_hv_nmos w=15u l=0.5u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u

* power-down
XMoff1 G ENB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff2 F EN VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends dvcc1
