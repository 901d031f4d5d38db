* nr_bias: beta-multiplier bias and start-up hold

.subckt nr_bias vdd vss vref nbias gate vset run

* core mirror
* lvt at L 4 for output resistance, 0.5 uA at Vsg 0.54 V (0.65 V slow)
xpa pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matches xpa
xpb ncore pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* two xpa units, 1.0 uA into the nbias diode
xpo nbias pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* core nmos, K = 4
* 0.125 uA/um, close to weak inversion so the resistor sees about n Ut ln 4
xnb ncore ncore vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four xnb units
xna pmirror ncore rtop vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* core resistor
* eight segments of 12.7 kOhm, 50 mV at 0.5 uA, length trimmed for 1.0 uA of nbias at typical
xr1 rtop res1 vss sky130_fd_pr__res_high_po w=1.41 l=53.7
* as xr1
xr2 res1 res2 vss sky130_fd_pr__res_high_po w=1.41 l=53.7
* as xr1
xr3 res2 res3 vss sky130_fd_pr__res_high_po w=1.41 l=53.7
* as xr1
xr4 res3 res4 vss sky130_fd_pr__res_high_po w=1.41 l=53.7
* as xr1
xr5 res4 res5 vss sky130_fd_pr__res_high_po w=1.41 l=53.7
* as xr1
xr6 res5 res6 vss sky130_fd_pr__res_high_po w=1.41 l=53.7
* as xr1
xr7 res6 res7 vss sky130_fd_pr__res_high_po w=1.41 l=53.7
* as xr1
xr8 res7 vss vss sky130_fd_pr__res_high_po w=1.41 l=53.7

* nbias reference
* the project's unit diode, W 2 L 2 at 1.0 uA
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up detector
* The pull-up stack has its gates on nbias: fully on from the zero state, and below 30 nA once
* the core runs.
* W 0.42 L 20, one fifth of a 100 um pull-up
xl1 leak1 nbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* as xl1
xl2 leak2 nbias leak1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* as xl1
xl3 leak3 nbias leak2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* as xl1
xl4 leak4 nbias leak3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* as xl1
xl5 hold nbias leak4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The stack alone cannot follow a 10 us ramp at the slow corner, so this capacitor drags hold up
* with vdd (about 35 nA during the ramp, none at DC).
* 0.29 pF, well above the parasitics of hold
xch hold vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* mirror of xnb, 0.5 uA against a pull-up of at most 35 nA
xns hold ncore vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Start current goes through the resistor, so the core's own figure shows it. With its source on
* rtop the device sits at negative Vgs once hold is low.
* W 2 L 0.5, starts the core from 0.5 V of supply (fast) or 0.6 V (slow)
xst pmirror hold rtop vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* run = not hold
* minimal lvt
xip run hold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* lvt, pulls run low from 0.4 V of supply
xin run hold vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold switches
* L 1 for 4 nA of off leakage when fast and hot, W 8 to hold gate within 50 mV of vdd at release
xsg gate run vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* vset waits at vref, above the fast stage's input range, so that vout follows vset from the
* moment of release. Held at vss, vset slewed past its target while vout still lagged by 0.3 to
* 0.5 V, and the slow loop overshot. lvt, to pass 0.6 V from 1.1 V of supply. A 10 us ramp
* releases the hold near 0.55 V of supply, before the switch can pass vref, so vset then starts
* near vss and the start-up peak is still open.
xsv vset hold vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends nr_bias
