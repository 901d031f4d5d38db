* nr_fast: current-mirror OTA driving the pass gate

.subckt nr_fast vdd vss vset vsense vout gate nbias pull_on

* tail, fixed part
* half a unit of nbias, 0.5 uA, so that the stage still works with the pass device off
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, load-dependent part
* The pair's Gm must follow the pass device's gm, or the loop has no margin at no load. A
* 1/64 copy of the pass device feeds the tail through a 1 to 4 mirror, and the lvt device in
* series caps the copy at about 2 uA. The tail runs from about 1.2 uA at no load to 2.8 uA at
* 50 uA and 6.5 uA at 500 uA (typical).
xreplica replica gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* four units of the pref diode
xlimit adapt pref replica vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xadapt adapt adapt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* four xadapt units
xtail_adapt tail adapt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4

* input pair
* 0.2 uA/um, weak inversion, gm/ID near 25; tail sits near 0.35 V at ss and 0 C
xin1 sense_load vsense tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* matched to xin1
xin2 set_load vset tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* diode loads
* 0.5 uA/um lvt diode, about 0.55 V below vdd at ss and 0 C
xload1 sense_load sense_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
* matched to xload1
xload2 set_load set_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2

* pull-up, 2.5 x sense side
* no cascode, Vsd 0.1 V lets the gate reach the 0.21 V of Vsg that 10 uA needs at ff and 70 C
xup gate sense_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5

* pull-down, 2.5 x set side through an NMOS mirror
* same unit as xload2, 5 uA into the NMOS diode
xfold fold set_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5
* 1 uA/um, Vdsat near 0.1 V, so the gate floor is about 0.15 V
xmirror fold fold vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* matched to xmirror
xdown gate fold vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Miller compensation
* 5 pF, crossover near 0.7 MHz at 50 uA and 100 pF
* Bottom plate on comp, so that its substrate capacitance stays off the gate
xcomp gate comp sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* nulling device
* A fixed resistor can't hold the zero near the crossover from 10 to 500 uA, so the nulling
* resistance is an lvt device in triode between vout and Cm, whose gate sits one diode drop
* below vout. The diode carries 1/128 of the pass current, so the resistance falls with the
* pass device's gm.
xreplica_z track gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtrack track track vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched to xtrack
xnull_sink nz track vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak inversion, so the triode conductance follows the diode current
* Four units keep nz high enough for xnull_sink to stay saturated at 500 uA, ss, 0 C and 1.14 V.
* With one unit it sat 26 mV into triode.
xnull_diode nz nz vout vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
* Six times the diode, W 96 in all. In weak inversion the resistance follows that ratio, and at
* three times the fast loop kept only 36 degrees at 50 uA and 10 pF (slow, extracted).
xnull comp nz vout vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32 m=4
* The nulling device is off while vout is below about 0.55 V, which leaves Cm floating. Starting
* into a 500 uA load the fast loop then had no compensation and rang with the rail between 0 and
* 0.8 V (slow, 0 C). This lvt switch on vset gives Cm a path of 6 kOhm and more while vout lags
* far below vset: at ss and 0 C, with vout at 0.3 V, it is under 50 kOhm from 0.65 V of lag. In
* regulation and in a load step its Vgs is the lag itself, under 0.1 V, so it stays off.
* about 6 kOhm, the nulling resistance near 50 uA
xnull_fixed comp null_clamp vss sky130_fd_pr__res_high_po w=0.35 l=6.5
* W 2 and W 8 both started cleanly at slow, so the width is not critical.
xnull_clamp null_clamp vset vout vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* spike path reference
* two half units of nbias, 1 uA into a PMOS diode for the undershoot detector, the overshoot offset
* and the replica limiter
xpref pref nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
* lvt diode, 0.5 uA/um a unit
xpref_diode pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2

* overshoot spike path
* A rising vout kicks the detector through its capacitor, and its mirror lifts the gate. The offset
* source carries 1.5 times the detector's rest current, so the mirror is off at rest and the path
* adds neither quiescent current nor small-signal gain. At 1.2 times a mismatch sample turned the
* mirror on for good and the regulator could no longer carry 500 uA, so the margin is 1.5 with 1 uA devices.
* 1.6 pF with about 28 kOhm, 45 ns. A load edge moves vout at 1 V/us or more and kicks the path, while
* the start-up rise of about 0.1 V/us stays inside the dead zone. At 0.25 us the path held vout back
* during start-up and the slow loop wound up to 1.15 to 1.3 V.
xdet_up_cap kick_up vout sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
* about 28 kOhm to nbias
xdet_up_bias nbias kick_up vss sky130_fd_pr__res_high_po w=0.35 l=30
* two half units, 1 uA at rest
xdet_up kick_up_d kick_up vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
* three units of the pref diode, 1.5 uA
xoffset_up kick_up_d pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
* Regular Vt, 1 to 48. An lvt mirror leaks 2 to 3 uA into the gate at rest when fast and hot, more
* than the stage sinks at no load, and the regulator then latches off.
xkick_up_diode kick_up_d kick_up_d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* off until pull_on, as xkick_dn_off
xkick_up_off kick_up_d pull_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 48 units of xkick_up_diode
xkick_up gate kick_up_d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=48

* undershoot spike path
* 0.8 pF, bottom plates of both detectors on vout
xdet_dn_cap kick_dn vout sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* about 0.28 MOhm to pref
xdet_dn_bias pref kick_dn vss sky130_fd_pr__res_high_po w=0.35 l=300
* two units of the pref diode, 1 uA at rest
xdet_dn kick_dn_d kick_dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
* A rising cell lifts the detector's source at once while its gate lags through the bias RC, and
* the path fired on every return of the cell. The offset therefore comes from a replica detector
* whose capacitor sits on vss, so a supply ramp raises both alike and only a dip of vout fires.
xrep_dn_cap kick_rep vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* as xdet_dn_bias
xrep_dn_bias pref kick_rep vss sky130_fd_pr__res_high_po w=0.35 l=300
* matched to xdet_dn
xrep_dn rep_d kick_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
* two half units of nbias as a diode, 1 uA
xrep_diode rep_d rep_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
* three half units, 1.5 times the replica
xoffset_dn kick_dn_d rep_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
* Both spike paths stay off until pull_on rises, several us after the OTA is released. With vout
* far below vset they fire in turn, each edge of the rail kicking the gate the other way, and the
* fast loop rang in that cycle (gate between 0.45 and 1.15 V at slow, 0 pF, extracted). Off only
* while the OTA was held, the cycle still started when the rail came up into a 500 uA load, and
* vout never reached vset at 0 pF.
xkick_dn_off kick_dn_d spike_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The mirror gate starts from vss at every kick, so it is short: 16 units at L 0.15 charge about
* ten times faster than 48 at L 0.5, and the undershoot at 100 pF fell by 10 mV.
xkick_dn_diode kick_dn_d kick_dn_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 16 units of xkick_dn_diode
xkick_dn gate kick_dn_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16

* spike_off = not pull_on
xspike_off_p spike_off pull_on vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspike_off_n spike_off pull_on vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* adaptive minimum load
* The sink is a mirror of a replica whose source sits on vout, with its gate held by a slow RC.
* At DC it takes a fixed 16 uA at every trim code. On a load edge the gate stays put, so the
* sink falls towards zero when vout dips and grows exponentially when vout rises, and above
* about 100 kHz it loads vout with I/(n Ut), several times the pass device's gds at light load.
* unit mirror of nbias, 1 uA
xsink_bias sink_ref nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak inversion, L 1 to keep the ratio flat over the corners
xsink_replica sink_ref sink_ref vout vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* about 0.5 MOhm into 4 pF, 2 us
xsink_filter sink_ref sink_gate vss sky130_fd_pr__res_high_po w=0.35 l=530
xsink_hold sink_gate vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
* 18 units of xsink_replica, about 16 uA
xsink sink_drain sink_gate vout vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=18
* The diode drops the sink's Vsd from 0.95 V to near the replica's. Straight to vss, 16 units
* ran 19 times the replica, and shorter units up to 46 times when fast.
xsink_diode sink_drain sink_drain vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends nr_fast
