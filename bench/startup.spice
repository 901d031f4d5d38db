* north-rail start-up from a 10 us supply ramp
.include ../ip/north_rail.spice
.include common.spice

.param cload=100p
* maximum time step of the transient
.param tmax=20n
.csparam tstep_max={tmax}
vsup vdd 0 pwl(0 0 10u {vdd})
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 vout north_rail
cload vout 0 {cload}

* loads on vout, both off by default
* The SoC's load can't be held off until the rail is up, since the macro has no power-good output.
* The sink falls linearly to zero below 0.2 V, as a digital load does. The resistor draws
* iresistor at the code's output, 0.6 V x 380 / (256 - code).
.param iload=0 iresistor=0
.param vtarget={0.6*380/(256-code)}
bsink vout 0 i={iload}*min(1, max(v(vout), 0)/0.2)
rload vout 0 r={vtarget/max(iresistor, 1e-15)}

* The reference is already up when the cell is connected
.control
set num_threads=1
tran 10n 80u 0 $&tstep_max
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
