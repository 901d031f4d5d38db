* nr_fast: current-mirror OTA driving the pass gate

.subckt nr_fast vdd vss vset vsense vout gate nbias

* tail
* four unit mirrors of the nbias diode, 4 uA at typical; m keeps the unit's width bin
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4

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

* Miller compensation with nulling resistor
* 7.2 pF puts the crossover near 1 MHz at 50 uA and 100 pF with Gm about 130 uS
xcomp vout comp sky130_fd_pr__cap_mim_m3_1 w=60 l=60
* About 6 kOhm keeps Gm*R below 1, so the return ratio has no plateau above the zero at 10 pF and 500 uA.
* It is below 1/gm of the pass device at 10 uA, which leaves the no-load case at 100 pF short of margin.
xnull comp gate vss sky130_fd_pr__res_high_po w=0.35 l=6

* spike path reference
* two half units of nbias, 1 uA into a PMOS diode for the undershoot detector and the overshoot offset
xpref pref nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
* lvt diode, 0.5 uA/um a unit
xpref_diode pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2

* overshoot spike path
* A rising vout kicks the detector through its capacitor, and its mirror lifts the gate. The offset
* source carries 1.5 times the detector's rest current, so the mirror is off at rest and the path
* adds neither quiescent current nor small-signal gain. At 1.2 times a mismatch sample turned the
* mirror on for good and the regulator could no longer carry 500 uA, so the margin is 1.5 with 1 uA devices.
* 0.8 pF with about 55 kOhm, 45 ns. A load edge moves vout at 1 V/us or more and kicks the path, while
* the start-up rise of about 0.1 V/us stays inside the dead zone. At 0.25 us the path held vout back
* during start-up and the slow loop wound up to 1.15 to 1.3 V.
xdet_up_cap vout kick_up sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* about 55 kOhm to nbias
xdet_up_bias nbias kick_up vss sky130_fd_pr__res_high_po w=0.35 l=60
* two half units, 1 uA at rest
xdet_up kick_up_d kick_up vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
* three units of the pref diode, 1.5 uA
xoffset_up kick_up_d pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
* L 0.5 lvt, 1 to 48; shorter lvt leaks at rest when fast and hot
xkick_up_diode kick_up_d kick_up_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 48 units of xkick_up_diode
xkick_up gate kick_up_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=48

* undershoot spike path
* 0.8 pF, as the overshoot detector
xdet_dn_cap vout kick_dn sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* about 0.28 MOhm to pref
xdet_dn_bias pref kick_dn vss sky130_fd_pr__res_high_po w=0.35 l=300
* two units of the pref diode, 1 uA at rest
xdet_dn kick_dn_d kick_dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
* three half units of nbias, 1.5 uA
xoffset_dn kick_dn_d nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
* The mirror gate starts from vss at every kick, so it is short: 16 units at L 0.15 charge about
* ten times faster than 48 at L 0.5, and the undershoot at 100 pF fell by 10 mV.
xkick_dn_diode kick_dn_d kick_dn_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 16 units of xkick_dn_diode
xkick_dn gate kick_dn_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16

.ends nr_fast
