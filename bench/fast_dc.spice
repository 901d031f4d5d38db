* fast_dc: nr_fast alone, DC gain from vsense to the pass gate at 500 uA
.include ../ip/nr_fast.spice

* supply and bias
vsupply vdd 0 {vdd}
ibias vdd nbias 1u
xmbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vset vset 0 0.95

* pass gate and a 1/64 copy of the pass device
* The stage's nulling diode draws 1/128 of the pass current from vout, so a load of 1/128
* leaves the copy at 1/64 of 500 uA and the gate at its 500 uA level.
cgate gate 0 3p
xcopy out gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
iload out 0 3.906u
xfast vdd 0 vset vsense out gate nbias nr_fast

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
