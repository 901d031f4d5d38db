* nr_divider tree resistance and division ratio
.include ../ip/nr_divider.spice

* Each code drives its own divider from its nominal output, so the selected tap sits near
* 0.6 V as it does in the closed regulator; code 16 is driven from 0.95 V.
vdd vdd 0 {vdd}
vout0 vout0 0 0.886
vout16 vout16 0 0.95
vout31 vout31 0 1.014

* code 0
rtrim0_0 c0_0 0 10k
rtrim0_1 c0_1 0 10k
rtrim0_2 c0_2 0 10k
rtrim0_3 c0_3 0 10k
rtrim0_4 c0_4 0 10k
xcode0 vdd 0 vout0 fb0 c0_0 c0_1 c0_2 c0_3 c0_4 nr_divider

* code 16
rtrim16_0 c16_0 0 10k
rtrim16_1 c16_1 0 10k
rtrim16_2 c16_2 0 10k
rtrim16_3 c16_3 0 10k
rtrim16_4 c16_4 vdd 10k
xcode16 vdd 0 vout16 fb16 c16_0 c16_1 c16_2 c16_3 c16_4 nr_divider

* code 31
rtrim31_0 c31_0 vdd 10k
rtrim31_1 c31_1 vdd 10k
rtrim31_2 c31_2 vdd 10k
rtrim31_3 c31_3 vdd 10k
rtrim31_4 c31_4 vdd 10k
xcode31 vdd 0 vout31 fb31 c31_0 c31_1 c31_2 c31_3 c31_4 nr_divider

* test currents, AC only
* The tree resistance is the AC drop from fb to the selected tap for 1 A into fb, in kOhm.
itest0 0 fb0 dc 0 ac 1
itest16 0 fb16 dc 0 ac 1
itest31 0 fb31 dc 0 ac 1

.control
set num_threads=1
op
let ratio_code16 = v(fb16) / v(vout16)
print ratio_code16
ac lin 1 10 10
let r_tree_code0_kohm = real(v(fb0) - v(xcode0.tap0))/1000
let r_tree_code16_kohm = real(v(fb16) - v(xcode16.tap16))/1000
let r_tree_code31_kohm = real(v(fb31) - v(xcode31.tap31))/1000
print r_tree_code0_kohm r_tree_code16_kohm r_tree_code31_kohm
.endc

.end
