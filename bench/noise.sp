* MENCA input-referred noise per sample at 18 dB: an estimate from .noise in the amplification
* phase through the CDS transfer, plus the virtual ground's kT/C doubled
.include ../spice/menca_core.spice
.include loop.spice

.param vdd=1.2 vcm=0.6 vic=0.6
.options sparse

xloop outp outn ota_outp ota_outn bench_loop amp=1 sig=1

.control
set wr_singlescale
noise v(outp,outn) v.xloop.vinp dec 20 1k 10G
setplot noise1
wrdata noise.txt onoise_spectrum

* 13 cycles from phi1a opening to the ADC holding; capacitances of the virtual ground: 8 and 9
* units of 401 fF, 132 fF of extracted wiring, 20 fF of the open reset switch, 25 fF of OTA gate
let gain_ideal = 8
let cds_interval = 260e-9
let c_input = 8*401e-15
let c_total = 9*401e-15+132e-15+20e-15+25e-15
print gain_ideal cds_interval c_input c_total
* the run time, for the bench-time table of the README
rusage time
.endc
.end
