* north-rail regulation at mid-code
.include ../ip/north_rail.spice
.include common.spice

vsup vdd 0 {vdd}
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 vout north_rail
iload vout 0 50u

.control
set num_threads=1
dc iload 50u 500u 450u
let vout_50u = v(vout)[0]
let vout_500u = v(vout)[1]
let error_mv = 1000*vecmax(abs(v(vout)-0.95))
let load_regulation_mv = 1000*(vout_50u-vout_500u)
print vout_50u vout_500u error_mv load_regulation_mv

* line regulation over the cell's range at 500 uA
alter iload dc=500u
dc vsup 1.15 1.5 0.35
let line_regulation_mv_per_v = 1000*(v(vout)[1]-v(vout)[0])/0.35
print line_regulation_mv_per_v
.endc
