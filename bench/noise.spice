* north-rail output noise, 100 Hz to 10 kHz, reference excluded
.include ../ip/north_rail.spice
.include common.spice

.param iload=500u
vsup vdd 0 {vdd} ac 1
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 vout north_rail
iload vout 0 {iload}

.control
set num_threads=1
noise v(vout) vsup dec 20 100 10k
setplot noise2
let noise_uvrms = 1e6*onoise_total
print noise_uvrms
set wr_singlescale
wrdata noise.txt noise1.onoise_spectrum
.endc
