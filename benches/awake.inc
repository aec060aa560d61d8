* Surroundings of an awake macro: supplies, IBIAS mirror, sensor and ADC loads, and the sequencer
* outputs held at their ready levels by kit buffers. The deck instantiates the macro itself.
.include ../cells/rumba_biquad.spice
.include fixtures.inc

VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
VREF vref 0 {vdd}
VMIRROR vmirror 0 {vdd}
Xmirror ibias vmirror vref 0 bench_bias_mirror
Xload iin vout vmid 0 bench_load

Xbuf_en en vddd vddd 0 sg13g2_buf_1
Xbuf_pre pre 0 vddd 0 sg13g2_buf_1
