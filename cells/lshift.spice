* 1.2 V to 3.3 V level shifter

.subckt lshift A Y YB GOOD LOW HIGH VDDD VDD VSS

* Input inverter
XMPI AB A VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u $ kit buf_1 output sizes
XMNI AB A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u $ kit buf_1 output sizes

* Pull-downs
XMN1 NB A S1 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ beats load at ss_cold
XMN2 N AB S2 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMN1

* Pull-downs cut while VDDD is not good
XMS1 S1 GOOD VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice XMN1, keeps its drive
XMS2 S2 GOOD VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XMS1

* Power-down state while VDDD is not good
XMH NB HIGH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ Y high
XML N LOW VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ Y low

* Cross-coupled loads
XMP1 NB N VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak; pull-downs win
XMP2 N NB VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMP1

* Output inverters
XMP3 Y NB VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the NMOS for hole mobility
XMN3 Y NB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ bias and switch gates
XMP4 YB N VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XMP3
XMN4 YB N VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMN3

.ends lshift
