powerup_tap: divider tap settling after supply rise, PD held high

* supply ramp
vsupply vdd_pin 0 pwl(0 0 10u {vdd})
rsupply vdd_pin vdd 0.5

* power-down levels from the level shifters
ren en 0 1k
renb enb vdd 1k
rpre pre vdd 1k
rpreb preb 0 1k

* IMID sink of the bias cell, off
xnsink imid 0 0 0 sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* mid-rail and hold switches
xmid vmid vmid tap imid en enb vdd 0 midrail
xhold node_a node_b vout vmid tap iin en enb pre preb vdd 0 hold

* filter returns and parasitics
xc1 node_a vmid cap_cmim w=51.6u l=51.6u
xc2 node_b vmid cap_cmim w=51.6u l=51.6u
cwire_a node_a 0 0.15p
cwire_b node_b 0 0.15p
xr1 vmid x2 0 rppd w=1u l=38.3u
xr2 vmid x1 0 rppd w=1u l=38.3u
xr3 vout vmid 0 rppd w=1u l=38.3u
cx1 x1 0 0.15p
cx2 x2 0 0.15p
cadc_out vout vmid 0.2p
cadc_mid vmid 0 0.2p

* sensor, no current
isensor 0 iin 0
rsensor iin 0 10meg
csensor iin 0 0.2p

* settle time of the tap
* The final value is read at 600 us, about 80 time constants of the tap at ss_cold.
.control
tran 20n 600u
let tap_final = v(tap)[length(v(tap)) - 1]
let tap_error = abs(v(tap) - tap_final)
meas tran tap_in when tap_error=1m cross=last
let settle = tap_in * 1e6
echo "t_tap_us = $&settle"
.endc

.end
