* rumba_biquad top level

* The core brings out the two ends of each follower loop (X and XS of both DVCCs, VMID and FB of the
* mid-rail buffer) so that a loop bench can open one of them; rumba_biquad below closes all three.
.subckt rumba_core IIN VOUT VMID IBIAS EN PRE VDDD_OK VDD VDDD VSS X1 XS1 X2 XS2 FB

* VDDD-good detector, which also resets the sequencer
Xgood good goodb VDDD_OK VDDD VDD VSS vgood

* level shifters for the sequencer outputs, held at EN low and PRE high while VDDD is not good
Xshift_en EN enh enb good goodb VSS VDDD VDD VSS lshift
Xshift_pre PRE preh preb good VSS goodb VDDD VDD VSS lshift

* bias tree, mid-rail, hold switches
Xbias IBIAS imid pb pc nb nc enh enb preh preb VDD VSS bias
Xmid VMID FB tap imid enh enb VDD VSS midrail
Xhold a b VOUT VMID tap IIN enh enb preh preb VDD VSS hold

* DVCC1: Y on node B, Z1+ into node A, Z2+ into VOUT, Z- into node B
Xdvcc1 b X1 XS1 a VOUT b pb pc nb nc enh enb VDD VSS dvcc1
* DVCC2: Y on node A, Z- into node B
Xdvcc2 a X2 XS2 b pb pc nb nc enh enb VDD VSS dvcc2

* filter passives: C1, C2 4 pF cap_cmim (51.6 um square), R1 to R3 10 kOhm rppd (1 um wide, 38.65 um long)
XC1 a VMID cap_cmim w=51.6u l=51.6u
XC2 b VMID cap_cmim w=51.6u l=51.6u
XR1 X2 VMID VSS rppd w=1u l=38.65u
XR2 X1 VMID VSS rppd w=1u l=38.65u
XR3 VOUT VMID VSS rppd w=1u l=38.65u

* estimated wire loads
Cwire_a a VSS 30f
Cwire_b b VSS 30f
Cwire_x1 X1 VSS 10f
Cwire_x2 X2 VSS 10f
Cwire_out VOUT VSS 40f
Cwire_mid VMID VSS 60f
Cwire_iin IIN VSS 20f
.ends rumba_core

.subckt rumba_biquad IIN VOUT VMID IBIAS EN PRE VDDD_OK VDD VDDD VSS
Xcore IIN VOUT VMID IBIAS EN PRE VDDD_OK VDD VDDD VSS x1 x1 x2 x2 VMID rumba_core
.ends rumba_biquad
