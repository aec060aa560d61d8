* VDDD-good detector

.subckt vgood GOOD GOODB GOODL VDDD VDD VSS

* Sense
XMsense D VDDD VSS VSS sg13_hv_nmos w=0.3u l=12u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, trips a little above VT like the shifters' pull-downs
XMleak D VDDD VDD VDD sg13_hv_pmos w=0.15u l=160u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ sets the standby cost, pulls harder as VDDD falls
XCup D VDD cap_cmim w=5.2u l=5.2u $ D rides up with VDD when VDDD is absent, since XMleak is too weak below 2 V

* Buffers
XMi1p GOOD D VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, for little crossover current on the slow D
XMi1n GOOD D VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMi1p
XMi2p GOODB GOOD VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi2n GOODB GOOD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Output at VDDD
XMop GOODL GOODB VDDD VDDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ thick oxide, since its gate swings to VDD
XMon GOODL GOODB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends vgood
