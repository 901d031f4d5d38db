* north-rail load step, 50 to 500 to 50 uA with 100 ns edges
.include ../ip/north_rail.spice
.include common.spice

.param cload=100p
vsup vdd 0 {vdd}
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 vout north_rail
cload vout 0 {cload}
iload vout 0 pwl(0 50u 20u 50u 20.1u 500u 60u 500u 60.1u 50u)

.control
set num_threads=1
save all @iload[current]
tran 2n 100u 0 10n
meas tran before_rise find v(vout) at=19.9u
meas tran before_fall find v(vout) at=59.9u
meas tran final_low find v(vout) at=99.9u
meas tran lowest min v(vout) from=20u to=60u
meas tran highest max v(vout) from=60u to=100u
let undershoot_mv = 1000*(before_rise-lowest)
let overshoot_mv = 1000*(highest-before_fall)

* settling: last time outside a 2 mV band around the level at the end of each half
let outside_high = (time ge 20u)*(time lt 59.9u)*(abs(v(vout)-before_fall) gt 2m)
let outside_low = (time ge 60u)*(abs(v(vout)-final_low) gt 2m)
let settle_rise_us = 1e6*vecmax(time*outside_high)-20
let settle_fall_us = 1e6*vecmax(time*outside_low)-60
if settle_fall_us gt settle_rise_us
  let settle_us = settle_fall_us
else
  let settle_us = settle_rise_us
end
if settle_us lt 0
  let settle_us = 0
end
print undershoot_mv overshoot_mv settle_rise_us settle_fall_us settle_us
set wr_singlescale
wrdata load_step.txt v(vout) @iload[current]
.endc
