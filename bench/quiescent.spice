* north-rail quiescent current, no load, 100 pF
.include ../ip/north_rail.spice
.include common.spice

vsup vdd 0 {vdd}
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 vout north_rail
cload vout 0 100p

* Taken from a transient, because a failed operating point would otherwise pass unnoticed
.control
set num_threads=1
tran 10n 60u 0 20n
meas tran supply_current avg i(vsup) from=30u to=60u
meas tran ripple pp v(vout) from=30u to=60u
let iq_ua = -1e6*supply_current
let ripple_mv = 1000*ripple
print iq_ua ripple_mv
.endc
