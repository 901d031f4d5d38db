* north-rail restart after dips of the cell, 50 uA
.include ../ip/north_rail.spice
.include common.spice

.param cload=100p
.param vdip_shallow=1.1 vdip_deep=0.9

* A zinc-air cell under a pulsed load sags within microseconds and stays down for the pulse.
* Two dips, one near the bottom of the range and one well below it, each with 2 us edges.
vsup vdd 0 pwl(0 {vdd} 10u {vdd} 12u {vdip_shallow} 32u {vdip_shallow} 34u {vdd}
+ 90u {vdd} 92u {vdip_deep} 112u {vdip_deep} 114u {vdd} 200u {vdd})
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 vout north_rail
cload vout 0 {cload}
iload vout 0 50u

.control
set num_threads=1
tran 10n 200u 0 20n
meas tran before_v find v(vout) at=9.9u
meas tran peak_v max v(vout) from=0 to=200u
meas tran peak_shallow_v max v(vout) from=30u to=90u
meas tran peak_deep_v max v(vout) from=110u to=200u
meas tran recovered_v find v(vout) at=199.9u

* The rail must not sag below its level in the deep dip once the cell is back
meas tran in_dip_v find v(vout) at=111.9u
meas tran after_dip_v min v(vout) from=112u to=200u
let floor_mv = 1000*(after_dip_v-in_dip_v)
print before_v peak_v peak_shallow_v peak_deep_v recovered_v in_dip_v after_dip_v floor_mv
.endc
