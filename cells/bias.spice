* Bias tree for both DVCCs and the mid-rail buffer
.subckt bias IBIAS IMID PB PC NB NC EN ENB PRE PREB VDD VSS

* reference diode
XMsw IBIAS EN nref VSS sg13_hv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; series switch
XMref nref nref VSS VSS sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; NB unit

* helper line for the cascode-gate generators
XMa pu nref VSS VSS sg13_hv_nmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; half NB unit
XMpa pu pu VDD VDD sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; half PB unit

* NC generator
XMb NC pu VDD VDD sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMnct NC NC ns VSS sg13_hv_nmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; NC unit density
XMncb ns NC VSS VSS sg13_hv_nmos w=0.5u l=2.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; triode, sets the sink drains

* PC generator
XMc PC nref VSS VSS sg13_hv_nmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; half NB unit
XMpct PC PC ps VDD sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; PC unit density
XMpcb ps PC VDD VDD sg13_hv_pmos w=1.6u l=2.4u as=0.544p ad=0.544p ps=3.88u pd=3.88u ; triode, sets the source drains

* PB reference, two units
XMd xd nref VSS VSS sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 2 NB units
XMdc pb0 NC xd VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 2 NC units
XMpb xp pb0 VDD VDD sg13_hv_pmos w=32u l=2u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u ; 2 PB units, wide-swing diode
XMpbc pb0 PC xp VDD sg13_hv_pmos w=32u l=0.5u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u ; 2 PC units

* IMID sink
XMm xm NB VSS VSS sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; NB unit
XMmc IMID NC xm VSS sg13_hv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; NC unit

* NB filter
XRnb nref NB VSS rhigh w=0.5e-6 l=300e-6
XCnb NB VSS cap_cmim w=25.8e-6 l=25.8e-6
XMbn nref PRE NB VSS sg13_hv_nmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; bypass while PRE is high
XMbnd NB PREB NB VSS sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; half-size dummy
XMbnr nref PREB nref VSS sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; half-size dummy

* PB filter, with the DVCC gates as its capacitor
XRpb pb0 PB VSS rhigh w=0.5e-6 l=200e-6
XMbp pb0 PREB PB VDD sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; wide; PB settles before PRE
XMbpd PB PRE PB VDD sg13_hv_pmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; half-size dummy
XMbpr pb0 PRE pb0 VDD sg13_hv_pmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; half-size dummy

* start-up window
XRt EN tw VSS rppd w=0.5e-6 l=97e-6
XCt tw VSS cap_cmim w=34e-6 l=34e-6
XMtr tw ENB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; timer reset
XMi1p twb tw VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMi1n twb tw VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi2p tws twb VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMi2n tws twb VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* kicks, each sized for its own line
XMk1a k1 ENB VDD VDD sg13_hv_pmos w=0.4u l=0.5u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMk1b NB tws k1 VDD sg13_hv_pmos w=0.4u l=2u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMk2a k2 ENB VDD VDD sg13_hv_pmos w=0.2u l=0.5u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMk2b NC tws k2 VDD sg13_hv_pmos w=0.2u l=2u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMk3a k3 EN VSS VSS sg13_hv_nmos w=0.18u l=0.5u as=0.0612p ad=0.0612p ps=1.04u pd=1.04u
XMk3b PB twb k3 VSS sg13_hv_nmos w=0.18u l=2u as=0.0612p ad=0.0612p ps=1.04u pd=1.04u
XMk4a k4 EN VSS VSS sg13_hv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMk4b PC twb k4 VSS sg13_hv_nmos w=0.15u l=3u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* power-down
XMoff1 IBIAS EN VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stops the upstream mirror
XMoff2 nref ENB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff3 NB ENB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff4 NC ENB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff5 pu EN VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff6 pb0 EN VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff7 PB EN VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff8 PC EN VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bias
