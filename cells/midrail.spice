* mid-rail reference and buffer
.subckt midrail VMID FB TAP IMID EN ENB VDD VSS

* divider, 8 x 550 squares
xupper1 VDD upper1 VSS rhigh w=0.5u l=275u ; 4,400 squares in all: 6.5 MOhm at tt, 0.85 uA at ff_hot 3.6 V
xupper2 upper1 upper2 VSS rhigh w=0.5u l=275u
xupper3 upper2 upper3 VSS rhigh w=0.5u l=275u
xupper4 upper3 TAP VSS rhigh w=0.5u l=275u
xlower4 TAP lower3 VSS rhigh w=0.5u l=275u
xlower3 lower3 lower2 VSS rhigh w=0.5u l=275u
xlower2 lower2 lower1 VSS rhigh w=0.5u l=275u
xlower1 lower1 VSS VSS rhigh w=0.5u l=275u

* tap filter
* We keep this capacitor small because after supply-up the tap charges through 1.6 MOhm (2.4 MOhm at ss_cold),
* and its noise reaches the filter output only through node parasitics, since VMID is common to every return.
xtapcap TAP VSS cap_cmim w=30u l=30u ; 1.35 pF, pole near 60 kHz, tap settled 54 us after supply-up at ss_cold

* bias mirror
xreference IMID IMID VDD VDD sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; IMID diode, 10 uA at gm/ID 6.4, L 1u for every source
xtail tail IMID VDD VDD sg13_hv_pmos w=32u l=1u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u ; 4 units, 40 uA, VSD 0.63 V against 0.2 V saturation at ss_cold

* input pair and mirror load
xsense mirror FB tail tail sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 20 uA at gm/ID 9, gm 0.18 mS, bulk on tail for headroom at ss_cold
xplus gate TAP tail tail sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; same as xsense, small gate so the buffer's start-up kicks the tap little
xdiode mirror mirror VSS VSS sg13_hv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; 20 uA at gm/ID 7.8, low gm so the load adds little noise
xload gate mirror VSS VSS sg13_hv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; same as xdiode

* output stage
xsink VMID gate VSS VSS sg13_hv_nmos w=64u l=0.8u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u ; 84 uA at gm/ID 11.8, gm 1 mS puts the output pole above 20 MHz with 8.2 pF
xsource VMID IMID VDD VDD sg13_hv_pmos w=64u l=1u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u ; 8 units, 84 uA, so sourcing 60 uA leaves 24 uA in xsink

* compensation
xzero gate zero VSS rppd w=1u l=8u ; 2.1 kOhm with xconnect, zero moved into the left half-plane
xconnect zero EN miller VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.5 kOhm on, gate drive 2.2 V at ss_cold
xmiller miller VMID cap_cmim w=52u l=52u ; 4 pF, loop crossover 6 to 8 MHz

* power-down clamps
* xconnect floats the lower plate of xmiller while EN is low, so the capacitor neither loads the tap nor loses the
* charge it held while active. After supply-up that plate sits near VMID, so the first wake dips VMID by up to 1.2 V
* and settles in about 0.2 us; later wakes dip it by 0.35 V.
xclampbias IMID EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; turns every PMOS source off, no current path
xclampgate gate ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; turns xsink off, no current path

.ends midrail
