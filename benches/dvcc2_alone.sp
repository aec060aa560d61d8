* dvcc2_alone: DVCC2's X-follower loop on the cell alone, X loaded by R1 to mid-rail
.include ../cells/bias.spice
.include fixtures.inc

VDD vdd 0 {vdd}
VREF vref 0 {vdd}
VMIRROR vmirror 0 {vdd}
.include dvcc_block.inc

* Y at the node A level, Z- held at the node B level
VY y0 0 {vdd/2+0.25}
RY y0 y 100
Xcell y drive sense zn pb pc nb nc block_en block_enb vdd 0 dvcc2
XR1 drive block_mid 0 rppd w=1u l=38.65u
CWIRE_X drive 0 10f
VZB zn 0 {vdd/2-0.25}

* loop opened between X and XS, with the top level's estimated wire on X
.include middlebrook.inc
.end
