* supply monitor
.subckt monitor GOOD GOODB VDDD_OK TAP VDDD VDD VSS

* VDDD sense
XMdsense dd VDDD VSS VSS sg13_hv_nmos w=1.2u l=12u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ long; trips near VT
XMdleak dd VDDD VDD VDD sg13_hv_pmos w=0.3u l=80u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ standby cost; holds dd firm
XMcdd VSS dd VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gate capacitor; takes XMdleak's channel charge when VDD drops
XMdi1p dok dd VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long; low crossover current
XMdi1n dok dd VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* VDD sense
* VDD/2 from two matched long PMOS diodes, each in its own well, is compared with VDDD itself, so the
* release sits near twice VDDD whatever the corner does to the thresholds. Each diode must still conduct
* at about 1.1 V and -40 C, where a stack of four is dead and the tap follows only its capacitances.
* Once released, XMdsw shortens the upper diode, which lifts the tap and sets the hold 0.2 to 0.3 V lower.
* The two capacitors hold the tap at VDD/2 on fast edges and while XMdsw switches. Without them ngspice
* stops on a time step too small in about one mismatch sample in 90.
XCsgu VDD sg cap_cmim w=8u l=8u $ 96 fF
XCsgd sg VSS cap_cmim w=8u l=8u $ as XCsgu
XMdsw div1 vokb VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ shorts half the upper diode once released
XMdiv1a div1 sg VDD VDD sg13_hv_pmos w=0.3u l=80u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdiv1b sg sg div1 VDD sg13_hv_pmos w=0.3u l=80u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdiv2a div2 VSS sg sg sg13_hv_pmos w=0.3u l=80u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdiv2b VSS VSS div2 sg sg13_hv_pmos w=0.3u l=80u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* comparator
XMtail vs VDDD tail3 VSS sg13_hv_nmos w=0.3u l=80u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ four in series; tens of nA from VDDD
XMtail3 tail3 VDDD tail2 VSS sg13_hv_nmos w=0.3u l=80u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtail2 tail2 VDDD tail1 VSS sg13_hv_nmos w=0.3u l=80u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtail1 tail1 VDDD VSS VSS sg13_hv_nmos w=0.3u l=80u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMin1 cm sg vs VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMin2 co VDDD vs VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMld1 cm cm VDD VDD sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMld2 co cm VDD VDD sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMout dv co VDD VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ off once released
XMsink dv VDDD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ draws only until released
XMvpull dv dd VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds dv low without VDDD
XMvi1p vok dv VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMvi1n vok dv VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMvi2p vokb vok VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMvi2n vokb vok VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Fast path
* The memory node holds the last VDD for about a microsecond. A dip faster than that turns XMdip on, which
* raises dip, clears both timers and pulls GOOD low while VDD is still down.
XMmem mem VSS VDD mem sg13_hv_pmos w=0.3u l=80u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 2 MOhm; well on mem
XMcmem VSS mem VSS VSS sg13_hv_nmos w=14u l=14u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u $ gate capacitor, about 0.5 pF
XMdip dip VDD mem mem sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdipl dip VDD VSS VSS sg13_hv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak while VDD is down

* Tap charge
* t1 ramps for 1.2 to 1.7 us after the VDD sense releases, and while it is low the tap is driven from a
* divider of two switches of about 50 kOhm each. An rppd divider behind the switches stopped ngspice as
* the switches turned off.
XMt1c t1 vokb VDD VDD sg13_hv_pmos w=0.3u l=80u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMt1r t1 vokb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt1x t1 dip VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMct1 VSS t1 VSS VSS sg13_hv_nmos w=11u l=11u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ gate capacitor, about 0.3 pF
XMt1ip t1b t1 VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMt1in t1b t1 VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcnap chargeb vok VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMcnbp chargeb t1b VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMcnan chargeb vok cna VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMcnbn cna t1b VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMcip charge chargeb VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcin charge chargeb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsrcp TAP chargeb VDD VDD sg13_hv_pmos w=1u l=1.8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 50 kOhm at mid-rail
XMsrcn TAP charge VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMsrcp

* Release delay
* t2 takes 28 to 40 us to reach the Schmitt trigger's upper threshold, long enough for a 100 us VDD ramp to end.
XMt2c t2 vokb VDD VDD sg13_hv_pmos w=0.3u l=200u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one long device; a series chain leaves floating nodes that stall ngspice
XMt2r t2 vokb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt2x t2 dip VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMct2 VSS t2 VSS VSS sg13_hv_nmos w=23u l=23u ng=1 as=7.82p ad=7.82p ps=46.68u pd=46.68u $ gate capacitor, about 1.3 pF

* Schmitt trigger on t2
XMs1p st1 t2 VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs2p t2sb t2 st1 VDD sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs2n t2sb t2 sn1 VSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs1n sn1 t2 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs3p st1 t2sb VSS VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs3n sn1 t2sb VDD VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs4p t2s t2sb VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs4n t2s t2sb VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* GOOD
XMg1p goodn vok VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMg2p goodn t2s VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMg3p goodn dok VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMg1n goodn vok gna VSS sg13_hv_nmos w=0.9u l=0.45u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMg2n gna t2s gnb VSS sg13_hv_nmos w=0.9u l=0.45u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMg3n gnb dok VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMgop GOOD goodn VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgon GOOD goodn VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMgdip GOOD dip VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ beats XMgop while VDD is down
XMgbp GOODB GOOD VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgbn GOODB GOOD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* VDDD_OK
* The first stage's NMOS is off with GOOD at 0 V, so VDDD_OK reads low whenever VDD is absent.
XMo1p okn GOOD VDDD VDDD sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ thick oxide; gate at VDD
XMo1n okn GOOD VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMo2p VDDD_OK okn VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u $ kit buf_1 output sizes
XMo2n VDDD_OK okn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u

.ends monitor
