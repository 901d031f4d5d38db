* north-rail slow loop gain, Tian probe between the OTA output and vset, fast loop closed
.include ../ip/north_rail.spice
.include common.spice

.param cload=100p iload=50u
vsup vdd 0 {vdd}
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 vout vout ota_out vset north_rail_core
cload vout 0 {cload}
iload vout 0 {iload}
vprobe ota_out vset dc 0 ac 0
iprobe 0 vset dc 0 ac 0

.control
set num_threads=1
alter vprobe acmag=1
ac dec 40 10 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g
let voltage_ratio = -ac1.v(ota_out)/ac1.v(vset)
let current_ratio = -i(vprobe)/(i(vprobe)+1)
let return_ratio = (voltage_ratio*current_ratio-1)/(2+voltage_ratio+current_ratio)
set wr_singlescale
wrdata loop_slow.txt return_ratio
.endc
