* divider_ratio: nr_divider alone, fb over vout at codes 0, 16 and 31 against the tap plan
.include ../ip/nr_divider.spice

vsupply vdd 0 {vdd}
vout vout 0 0.95

* one divider a code, trim0 to trim4 after fb
xcode0 vdd 0 vout fb0 0 0 0 0 0 nr_divider
xcode16 vdd 0 vout fb16 0 0 0 0 vdd nr_divider
xcode31 vdd 0 vout fb31 vdd vdd vdd vdd vdd nr_divider

.control
set num_threads=1
save v(fb0) v(fb16) v(fb31)
op

* tap k has 256 - k of the 380 units below it
let error_code0_ppm = (v(fb0) / 0.95 / (256 / 380) - 1) * 1e6
let error_code16_ppm = (v(fb16) / 0.95 / (240 / 380) - 1) * 1e6
let error_code31_ppm = (v(fb31) / 0.95 / (225 / 380) - 1) * 1e6
let worst_error_ppm = abs(error_code0_ppm)
if abs(error_code16_ppm) > worst_error_ppm
  let worst_error_ppm = abs(error_code16_ppm)
end
if abs(error_code31_ppm) > worst_error_ppm
  let worst_error_ppm = abs(error_code31_ppm)
end
print error_code0_ppm error_code16_ppm error_code31_ppm
print worst_error_ppm
.endc

.end
