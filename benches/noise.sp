* noise: output noise of rumba_biquad from 10 kHz to 10 MHz, from .noise
.include awake.inc

Xdut iin vout vmid ibias en pre vddd_ok vdd vddd 0 rumba_biquad

IS 0 iin dc 25u ac 1

.control
op
noise v(vout, vmid) IS dec 40 10k 10meg 1
setplot noise1
wrdata noise_density.txt onoise_spectrum
setplot noise2
print all > noise.txt
.endc
.end
