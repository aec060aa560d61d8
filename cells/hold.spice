* precharge and steering switches
.subckt hold A B VOUT VMID TAP IIN EN ENB PRE PREB VDD VSS

* filter nodes to mid-rail while PRE
xholdan A PRE VMID VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; with xholdap empties 4 pF from 0.7 V to 0.1% in 30 ns at ss_cold
xholdap A PREB VMID VDD sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; twice the NMOS width for an even on-resistance at mid-rail
xholdbn B PRE VMID VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as on node A, 6 fF on node B when open
xholdbp B PREB VMID VDD sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as on node A
xholdon VOUT PRE VMID VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; shorts R3, same size as node A
xholdop VOUT PREB VMID VDD sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as on node A

* mid-rail to tap while off
xtapn VMID ENB TAP VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, in series with 1.6 MOhm of divider
xtapp VMID EN TAP VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum, small charge kick on the tap at EN

* sensor current steering
xinn A EN IIN VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; in series with a current source, 0.2 V drop at 50 uA is harmless
xinp A ENB IIN VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum, keeps the switches on node A to 16 fF
xdump IIN ENB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sinks 50 uA at 0.2 V, L 1u holds off-leakage to 12 pA at ff_hot

.ends hold
