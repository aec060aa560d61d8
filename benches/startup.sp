* Bias tree start-up with both DVCCs as its loads

* supplies and IBIAS reference on its own supply
.include fixtures.inc
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Xmirror ibias vref vref 0 bench_bias_mirror
Vmid mid0 0 {vdd/2}
Rmid mid0 mid 10

* EN rises at 100 ns from power-down. PRE falls 600 ns later, past the row's 0.5 us, so that a branch
* that has not settled reads over the limit instead of the window's end.
Ven en0 0 pwl(0 0 100n 0 101n {vdd})
Ren en0 en 1k
Venb enb0 0 pwl(0 {vdd} 100n {vdd} 101n 0)
Renb enb0 enb 1k
Vpre pre0 0 pwl(0 {vdd} 700n {vdd} 701n 0)
Rpre pre0 pre 1k
Vpreb preb0 0 pwl(0 0 700n 0 701n {vdd})
Rpreb preb0 preb 1k

* bias cell, mid-rail stand-in diode on IMID
Vbias vdd vbias 0
Xbias ibias imid pb pc nb nc en enb pre preb vbias 0 bias
Vim vdd vim 0
XMmid imid imid vim vim sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* DVCC1 with Y at node B level
Vd1 vdd vd1 0
Vy1 y1 0 {vdd/2-0.25}
Xd1 y1 x1 x1 zp1 zp2 zn1 pb pc nb nc en enb vd1 0 dvcc1
XR2 x1 mid 0 rppd w=1e-6 l=38.3e-6
Vzp1 zp1 0 {vdd/2+0.25}
Vzp2 zp2 0 {vdd/2-0.25}
Vzn1 zn1 0 {vdd/2-0.25}

* DVCC2 with Y at node A level
Vd2 vdd vd2 0
Vy2 y2 0 {vdd/2+0.25}
Xd2 y2 x2 x2 zn2 pb pc nb nc en enb vd2 0 dvcc2
XR1 x2 mid 0 rppd w=1e-6 l=38.3e-6
Vzn2 zn2 0 {vdd/2-0.25}

* unit loads read the line currents
Vpn pn 0 {vdd/2}
XMpn1 pn1 nb 0 0 sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMpn2 pn nc pn1 0 sg13_hv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
Vpp vdd pp0 0
XMpp1 pp1 pb pp0 vdd sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMpp2 pp pc pp1 vdd sg13_hv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
Vppo pp 0 {vdd/2}

.control
tran 0.5n 2.5u

* Every branch within 2% of its final value, from EN until PRE falls; the release of PRE
* disturbs the lines again, and that is read on its own after the edge
let worst = 0
let kick = 0
let recover = 0
let before_pre = time lt 700n
let after_pre = time ge 700n
foreach branch i(vim) i(vpn) i(vpp) i(vd1) i(vd2)
  let current = $branch
  let final = current[length(current)-1]
  let outside = abs(current - final) gt 0.02*abs(final)
  let last = vecmax(time*outside*before_pre) - 100n
  let last_us = last*1e6
  echo "$branch settles at $&last_us us"
  if last > worst
    let worst = last
  end
  let excursion = vecmax(abs(current - final)*after_pre)/abs(final)*100
  if excursion > kick
    let kick = excursion
  end
  let back = vecmax(time*outside*after_pre) - 700n
  if back > recover
    let recover = back
  end
end
let t_start = worst*1e6
let pre_settle = recover*1e6
echo "t_start_us = $&t_start"
echo "pre_kick_pct = $&kick"
echo "pre_settle_us = $&pre_settle"

* settled currents
let n = length(time) - 1
let imid = i(vim)[n]*1e6
let icell = i(vbias)[n]*1e6
echo "imid_ua = $&imid"
echo "ibias_cell_ua = $&icell"
.endc
.end
