* rumba_biquad awake, with the sequencer outputs held at their ready levels by kit buffers
.include ../cells/rumba_biquad.spice
.include fixtures.inc

VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
VREF vref 0 {vdd}
VMIRROR vmirror 0 {vdd}
Xmirror ibias vmirror vref 0 bench_bias_mirror

Xsensor iin 0 bench_sensor
Xadc vout vmid 0 bench_adc

Xbuf_en en vddd vddd 0 sg13g2_buf_1
Xbuf_pre pre 0 vddd 0 sg13g2_buf_1

Xdut iin vout vmid ibias en pre vdd vddd 0 rumba_biquad
