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
* The switch on the tap's side closes only once the equalizer below has run. While the bias lines die,
* the DVCCs' PMOS sources outlast their NMOS sinks and push charge into the shorted filter nodes, and on
* the tap that charge could leave only through the divider, over several microseconds.
xtapn VMID ENB tap_mid VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, in series with 1.6 MOhm of divider
xtapp VMID EN tap_mid VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum, small charge kick on the tap at EN
xtapwaitn tap_mid expired TAP VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; opens as the timer charges at a wake
xtapwaitp tap_mid running TAP VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the NMOS width, which kicked the tap less at a wake than equal widths

* sensor current steering
xinn A EN IIN VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; in series with a current source, 0.2 V drop at 50 uA is harmless
xinp A ENB IIN VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum, keeps the switches on node A to 16 fF
xdump IIN ENB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sinks 50 uA at 0.2 V, L 1u holds off-leakage to 12 pA at ff_hot

* equalizer timer
xcharge timer ENB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; full within 20 ns of EN, so any wake restarts it
xtimerres timer drain VSS rhigh w=0.5u l=300u ; 0.8 MOhm, tracks the equalizer's rhigh
xtimercap timer VSS cap_cmim w=25.8u l=25.8u ; 1 pF, 0.5 to 1.5 us over the corners, at least 13 equalizer time constants
xdrain drain ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xexpiredp expired timer VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, little crowbar on the slow ramp
xexpiredn expired timer VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrunningp running expired VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrunningn running expired VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* equalizer drive
xeqp1 equalize_nor EN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xeqp2 equalize expired equalize_nor VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xeqn1 equalize EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xeqn2 equalize expired VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xeqinvp equalize_b equalize VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xeqinvn equalize_b equalize VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* equalizer
* The two switches sit next to VMID, so both see nearly the same voltages and their on-resistances cancel.
xupper VDD upper VSS rhigh w=1u l=74u ; 100 kOhm, about 60 ns with the filter nodes at tt
xupn upper equalize VMID VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 4 to 8 kOhm with xupp, L 1u for low leakage while off
xupp upper equalize_b VMID VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the NMOS width
xlowern lower equalize VMID VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as xupn
xlowerp lower equalize_b VMID VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same as xupp
xlower lower VSS VSS rhigh w=1u l=74u ; same as xupper

.ends hold
