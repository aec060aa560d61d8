* Bench fixtures around rumba_biquad

* IBIAS reference: a kit PMOS mirror whose output branch has a supply source of its own, so
* that the current it delivers in power-down can be read apart from the macro's pins
.subckt bench_bias_mirror IBIAS VMIRROR VREF VSS
IREF gate VSS 10u
XMREF gate gate VREF VREF sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMOUT IBIAS gate VMIRROR VMIRROR sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
.ends bench_bias_mirror

* sensor output impedance
.subckt bench_sensor IIN VSS
RS IIN VSS 10meg
CS IIN VSS 0.2p
.ends bench_sensor

* ADC input buffer on VOUT and VMID
.subckt bench_adc VOUT VMID VSS
COUT VOUT VMID 0.2p
CMID VMID VSS 0.2p
.ends bench_adc
