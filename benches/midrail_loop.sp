midrail_loop: mid-rail buffer loop gain, broken at FB

* supplies
vsupply vdd_pin 0 {vdd}
rsupply vdd_pin vdd 0.5
vmirror mirror_supply 0 {vdd}
vhalf half 0 {vdd/2}

* level-shifter outputs, enabled
ven en_pin 0 {vdd}
ren en_pin en 1k
venb enb_pin 0 0
renb enb_pin enb 1k

* outside PMOS mirror feeding the bias cell's IMID sinks
iref pref 0 10u
xpref pref pref mirror_supply mirror_supply sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xpcopy_a nref_a pref mirror_supply mirror_supply sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xpcopy_b nref_b pref mirror_supply mirror_supply sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* case a: C1, C2 and ADC returns with the three rppd returns
xnref_a nref_a nref_a 0 0 sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xnsink_a imid_a nref_a 0 0 sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xdut_a vmid_a fb_a tap_a imid_a en enb vdd 0 midrail
vinject_a fb_a vmid_a dc 0 ac 1
xc1_a vmid_a 0 cap_cmim w=51.6u l=51.6u
xc2_a vmid_a 0 cap_cmim w=51.6u l=51.6u
cadc_a vmid_a 0 0.2p
xreturn_a vmid_a half 0 rppd w=2u l=25.2u

* case b: ADC return with the three rppd returns
xnref_b nref_b nref_b 0 0 sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xnsink_b imid_b nref_b 0 0 sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xdut_b vmid_b fb_b tap_b imid_b en enb vdd 0 midrail
vinject_b fb_b vmid_b dc 0 ac 1
cadc_b vmid_b 0 0.2p
xreturn_b vmid_b half 0 rppd w=2u l=25.2u

* loop gain and phase margin
* Each case has its own vectors, so a failed crossing leaves the margin undefined and voids the run.
.control
ac dec 100 1 1g

let loop_a = -v(vmid_a)/v(fb_a)
let gain_a = db(loop_a)
let phase_a = 180/pi*cph(loop_a)
meas ac cross_a when gain_a=0 fall=1
meas ac lag_a find phase_a at=cross_a
let margin_a = 180 + lag_a
echo "pm_deg = $&margin_a"

let loop_b = -v(vmid_b)/v(fb_b)
let gain_b = db(loop_b)
let phase_b = 180/pi*cph(loop_b)
meas ac cross_b when gain_b=0 fall=1
meas ac lag_b find phase_b at=cross_b
let margin_b = 180 + lag_b
echo "pm_deg = $&margin_b"
.endc

.end
