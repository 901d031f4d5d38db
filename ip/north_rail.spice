* north-rail top level

* Leaves wired as in the macro, with the two loop-break points (vsense, ota_out) brought out for the loop benches
.subckt north_rail_core vdd vss vref trim0 trim1 trim2 trim3 trim4 vout vsense ota_out vset
xpass vdd gate vout nr_pass
xfast vdd vss vset vsense vout gate nbias pull_on nr_fast
xota vdd vss vref fb ota_out nbias run start pull_on nr_ota
xbias vdd vss vref fb nbias gate vset run start pull_on nr_bias
xdivider vdd vss vout fb trim0 trim1 trim2 trim3 trim4 nr_divider

* estimated wire loads between the leaves
* Each leaf brings its own wiring in its extraction. These two stand for the top level's,
* as budgeted, and the macro's own extraction checks them.
cwire_fb fb vss 15f
cwire_nbias nbias vss 30f
.ends

.subckt north_rail vdd vss vref trim0 trim1 trim2 trim3 trim4 vout
xcore vdd vss vref trim0 trim1 trim2 trim3 trim4 vout vout vset vset north_rail_core
.ends
