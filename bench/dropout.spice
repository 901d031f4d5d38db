* north-rail dropout at 500 uA
.include ../ip/north_rail.spice
.include common.spice

vsup vdd 0 {vdd}
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 vout north_rail
iload vout 0 500u

* Swept down from the top of the range, so the first crossing is the highest supply that has lost 10 mV
.control
dc vsup 1.5 0.9 -2m
meas dc vout_top find v(vout) at=1.5
let limit = vout_top-0.01
meas dc vdd_drop find v(vdd) when v(vout)=limit cross=1
let dropout_mv = 1000*(vdd_drop-limit)
print vout_top vdd_drop dropout_mv
.endc
