* rumba_biquad awake, with the sequencer outputs held at their ready levels by kit buffers
.include ../cells/rumba_biquad.spice
.include fixtures.inc

VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
VREF vref 0 {vdd}
VMIRROR vmirror 0 {vdd}

Xbuf_en en vddd vddd 0 sg13g2_buf_1
Xbuf_pre pre 0 vddd 0 sg13g2_buf_1

Xbench iin vout vmid en pre vdd vddd vmirror vref bench_rumba
