* VDDD-good detector

.subckt vgood GOOD GOODB GOODL VDDD VDD VSS

* Sense
XMsense D VDDD VSS VSS sg13_hv_nmos w=1.2u l=12u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ long; trips near VT
XMleak D VDDD VDD VDD sg13_hv_pmos w=0.3u l=80u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ standby cost; holds D firm
XCup VDD D cap_cmim w=5.2u l=5.2u $ D follows VDD; plate on VDD

* Buffers
XMi1p GOOD D VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long; low crossover current
XMi1n GOOD D VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMi1p
XMi2p GOODB GOOD VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi2n GOODB GOOD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Output at VDDD
XMop GOODL GOODB VDDD VDDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ thick oxide; gate at VDD
XMon GOODL GOODB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends vgood
