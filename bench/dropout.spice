* north-rail dropout at 500 uA
.include ../ip/north_rail.spice
.include common.spice

vsup vdd 0 {vdd}
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 vout north_rail
iload vout 0 500u

* Swept down from the top of the range, so the first crossing is the highest supply that has lost 10 mV
* A 20 mV sweep finds the knee, and a 2 mV sweep across it gives the figure. One 2 mV sweep over the
* whole range took over 6 minutes at the slow corner.
.control
set num_threads=1
dc vsup 1.5 0.9 -20m
meas dc vout_top find v(vout) at=1.5
let limit = vout_top-0.01
meas dc vdd_knee find v(vdd) when v(vout)=limit cross=1
let fine_top = vdd_knee+0.02
let fine_bottom = vdd_knee-0.02
set limit_v = "$&limit"
print vout_top vdd_knee

* Below 1.125 V the OTA is held and the keeper alone sets vset
meas dc vout_held find v(vout) at=1.1
let held_error_mv = 1000*abs(vout_held-vout_top)
print vout_held held_error_mv
dc vsup $&fine_top $&fine_bottom -2m
meas dc vdd_drop find v(vdd) when v(vout)=$limit_v cross=1
let dropout_mv = 1000*(vdd_drop-$limit_v)
print vdd_drop dropout_mv
.endc
