* pass_dc: pass device alone, gate voltage for 500 uA at 0.19 V of Vsd
.include ../ip/nr_pass.spice

vsupply vdd 0 {vdd}
vdrain vdd drain 0.19
vsg vdd gate 0
xpass vdd gate drain nr_pass

.control
set num_threads=1
save i(vdrain) v(gate)
dc vsg 0.3 1.2 0.5m

* the pass current leaves the drain, so it flows backwards through vdrain
meas dc vsg_solved when i(vdrain)=-500u
meas dc gate_solved find v(gate) when i(vdrain)=-500u
let vsg_500u = vsg_solved
let gate_floor_margin = gate_solved - 0.15
print vsg_500u
print gate_floor_margin
.endc

.end
