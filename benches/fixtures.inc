* Bench fixtures around rumba_biquad

* IBIAS reference: a kit PMOS mirror whose output branch has a supply source of its own, so
* that the current it delivers in power-down can be read apart from the macro's pins
.subckt bench_bias_mirror IBIAS VMIRROR VREF VSS
IREF gate VSS 10u
XMREF gate gate VREF VREF sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMOUT IBIAS gate VMIRROR VMIRROR sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
.ends bench_bias_mirror

* sensor output impedance (10 MOhm, 0.2 pF), and the ADC's differential input buffer, 0.2 pF
* across its inputs (VOUT to VMID) and 0.2 pF from VMID to VSS
.subckt bench_load IIN VOUT VMID VSS
RSENSOR IIN VSS 10meg
CSENSOR IIN VSS 0.2p
CADC_OUT VOUT VMID 0.2p
CADC_MID VMID VSS 0.2p
.ends bench_load
