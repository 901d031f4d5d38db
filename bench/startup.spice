* north-rail start-up from a 10 us supply ramp
.include ../ip/north_rail.spice
.include common.spice

.param cload=100p
vsup vdd 0 pwl(0 0 10u {vdd})
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 vout north_rail
cload vout 0 {cload}

* The reference is already up when the cell is connected
.control
set num_threads=1
tran 10n 80u 0 20n
meas tran peak_v max v(vout) from=0 to=80u
meas tran final_v find v(vout) at=79.9u
meas tran bias_v find v(xdut.xcore.xbias.rtop) at=79.9u
let bias_mv = 1000*bias_v
meas tran bias_on_time when v(xdut.xcore.xbias.rtop)=10m cross=1
meas tran bias_on_vdd find v(vdd) at=bias_on_time
let outside = abs(v(vout)-final_v) gt 2m
let startup_us = 1e6*vecmax(time*outside)
print peak_v final_v bias_mv bias_on_vdd startup_us
set wr_singlescale
wrdata startup.txt v(vout) v(vdd)
.endc
