* sequencer and level shifters, one wake cycle

* Supplies
VDDSRC vdd_src 0 {vdd}
RVDD vdd_src vdd 1
VDDDSRC vddd_src 0 {vddd}
RVDDD vddd_src vddd 1

* Clock and power-down through kit buffers
* The clock rises 10 ns before PD falls, the worst phase for the synchroniser.
VCLK clk_src 0 pulse(0 {vddd} 90n 1n 1n 49n 100n)
RCLK clk_src clk_in 1k
XCLK clk clk_in vddd 0 sg13g2_buf_1
VPD pd_src 0 pwl(0 {vddd} 1u {vddd} 1.001u 0 4u 0 4.001u {vddd})
RPD pd_src pd_in 1k
XPD pd pd_in vddd 0 sg13g2_buf_1

.include $ROOT/benches/sequencer.inc

* Level shifters, each loaded as by its switch gates
XENSHIFT en_l en enb vddd vdd 0 lshift
XPRESHIFT pre_l pre preb vddd vdd 0 lshift
CEN en 0 50f
CENB enb 0 50f
CPRE pre 0 50f
CPREB preb 0 50f
CREADY ready 0 20f

.csparam half_logic={vddd/2}
.csparam half_analog={vdd/2}

.tran 0.1n 4.5u

.control
run

* Wake times from PD falling
meas tran t_pd_fall when v(pd)=$&half_logic fall=1
meas tran t_en when v(en)=$&half_analog rise=1
meas tran t_pre when v(pre)=$&half_analog fall=1
meas tran t_ready when v(ready)=$&half_logic rise=1
let t_en_us = 1e6 * (t_en - t_pd_fall)
let t_pre_us = 1e6 * (t_pre - t_pd_fall)
let t_ready_us = 1e6 * (t_ready - t_pd_fall)

* READY drop after PD rising
meas tran t_pd_rise when v(pd)=$&half_logic rise=last
meas tran t_ready_drop when v(ready)=$&half_logic fall=last
let t_ready_drop_ns = 1e9 * (t_ready_drop - t_pd_rise)
let ready_drop_late = t_ready_drop_ns gt 10

print t_en_us
print t_pre_us
print t_ready_us
print t_ready_drop_ns
print ready_drop_late
.endc

.end
