* A top level with wire loads on every node that the model places, and the bench's load

.subckt rumba_core IIN VOUT VMID IBIAS EN PRE VDD VDDD VSS X1 XS1 X2 XS2 FB
XC1 a VMID cap_cmim w=51.6u l=51.6u
Cwire_a a VSS 30f
Cwire_iin IIN VSS 25f
Cwire_b b VSS 30f
Cwire_x1 X1 VSS 10f
Cwire_x2 X2 VSS 12f
Cwire_out VOUT VSS 40f
Cwire_mid VMID VSS 60f
.ends rumba_core

.subckt other A VSS
Cwire_a A VSS 1p
.ends other

.subckt bench_load IIN VOUT VMID VSS
RSENSOR IIN VSS 10meg
CSENSOR IIN VSS 0.2p
CADC_OUT VOUT VMID 0.2p
CADC_MID VMID VSS 0.2p
.ends bench_load
