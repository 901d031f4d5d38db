* north-rail supply rejection at 500 uA
.include ../ip/north_rail.spice
.include common.spice

vsup vdd 0 {vdd} ac 1
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 vout north_rail
iload vout 0 500u

.control
set num_threads=1
ac dec 20 10 10meg
meas ac gain_1k find vdb(vout) at=1k
let psr_db = -gain_1k
meas ac gain_100k find vdb(vout) at=100k
let psr_100k_db = -gain_100k
print psr_db psr_100k_db
set wr_singlescale
wrdata psr.txt v(vout)
.endc
