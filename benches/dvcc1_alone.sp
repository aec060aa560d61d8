* dvcc1_alone: DVCC1's X-follower loop on the cell alone, X loaded by R2 to mid-rail
.include ../cells/bias.spice
.include fixtures.inc

VDD vdd 0 {vdd}
VREF vref 0 {vdd}
VMIRROR vmirror 0 {vdd}
.include dvcc_block.inc

* Y at the node B level, Z outputs held at their node levels
VY y0 0 {vdd/2-0.25}
RY y0 y 100
Xcell y drive sense zp1 zp2 zn pb pc nb nc block_en block_enb vdd 0 dvcc1
XR2 drive block_mid 0 rppd w=1u l=38.65u
CWIRE_X drive 0 10f
VZA zp1 0 {vdd/2+0.25}
VZO zp2 0 {vdd/2-0.25}
VZB zn 0 {vdd/2-0.25}

* loop opened between X and XS, with the top level's estimated wire on X
.include middlebrook.inc
.end
