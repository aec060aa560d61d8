* 1.2 V to 3.3 V level shifter

.subckt lshift A Y YB VDDD VDD VSS

* Input inverter
XMPI AB A VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u $ kit buf_1 output sizes, drives one 2u hv gate
XMNI AB A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u $ kit buf_1 output sizes

* Pull-downs
XMN1 NB A VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gm/ID 4 at L 0.45 (35 uA/um at 1.09 V); 68 uA at ss_cold on VDDD, beats the 42 uA load
XMN2 N AB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMN1

* Cross-coupled loads
XMP1 NB N VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long and narrow so the pull-down wins: 42 to 46 uA fully on
XMP2 N NB VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMP1

* Output inverters
XMP3 Y NB VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.1 pF load in under 1 ns; twice the NMOS for hole mobility
XMN3 Y NB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.1 pF load in under 1 ns
XMP4 YB N VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XMP3
XMN4 YB N VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMN3

.ends lshift
