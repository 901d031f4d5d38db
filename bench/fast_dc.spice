* fast_dc: nr_fast alone, DC gain from vsense to the pass gate at 500 uA
.include ../ip/nr_fast.spice
.include ../ip/nr_pass.spice

* supply and bias
vsupply vdd 0 {vdd}
ibias vdd nbias 1u
xmbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vset vset 0 0.95

* pass device at 500 uA
* The stage draws its sink, the sink's replica and the nulling diode from vout, so the pass
* device carries them on top of the load, as in the regulator.
xpass vdd gate out nr_pass
iload out 0 500u
xfast vdd 0 vset vsense out gate nbias vdd nr_fast

* loop break
* The feedback passes through a low-pass near 0.2 nHz, so the loop is closed for
* the operating point and open at every AC point.
ecopy vcopy 0 out 0 1
rlow vcopy vdc 1
clow vdc 0 1e9
vinject vsense vdc 0 ac 1

.control
set num_threads=1
save v(gate) v(vsense)
op
ac dec 10 1 10k
let gain = db(v(gate)/v(vsense))
meas ac gain_db find gain at=10
.endc

.end
