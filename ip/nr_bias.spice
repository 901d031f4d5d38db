* nr_bias: beta-multiplier bias, start-up hold and under-voltage freeze

.subckt nr_bias vdd vss vref fb nbias gate vset run start pull_on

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

* start-up window
* aged charges on a 26 nA copy of the core current once the core runs, so fresh stays high for
* roughly 20 us. While the cell is still low in that window, start lets the OTA's pbias lag the
* supply ramp, which settles the cascode bias before the OTA is released. Later dips do not touch it.
xag aged pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xar aged hold vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1 pF
xac aged vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xfp fresh aged vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfn fresh aged vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start = hold or (low and fresh), with its complement
xsp2 start_n low start_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsp3 start_n fresh start_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsp4 start_mid hold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsn1 start_n hold vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn2 start_n low start_low vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn3 start_low fresh vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtp start start_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtn start start_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ready = not hold
* minimal lvt
xip ready hold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* lvt, pulls ready low from 0.4 V of supply
xin ready hold vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold switches
* L 1 for 4 nA of off leakage when fast and hot, W 8 to hold gate within 50 mV of vdd at release
xsg gate ready vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* PMOS half of the vset park, which passes vref from about 0.5 V of supply
xsvp vset ready vref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vset waits at vref, where the fast stage's pair just conducts at ss and 0 C, so that vout follows
* vset from the moment of release. Held at vss, vset slewed past its target while vout still lagged
* by 0.3 to 0.5 V, and the slow loop overshot. lvt, to pass 0.6 V from 1.1 V of supply.
xsv vset hold vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* under-voltage detector
* The tap sits at 8/15 of vdd and equals vref at 1.125 V, below the 1.15 V bottom of the range and
* above every dropout inside it (code 31, 500 uA, slow: about 1.08 V). 15 units of about 80 kOhm,
* 1.1 uA at 1.3 V.
xru1 vdd uv1 vss sky130_fd_pr__res_high_po w=0.35 l=85
xru2 uv1 uv2 vss sky130_fd_pr__res_high_po w=0.35 l=85
xru3 uv2 uv3 vss sky130_fd_pr__res_high_po w=0.35 l=85
xru4 uv3 uv4 vss sky130_fd_pr__res_high_po w=0.35 l=85
xru5 uv4 uv5 vss sky130_fd_pr__res_high_po w=0.35 l=85
xru6 uv5 uv6 vss sky130_fd_pr__res_high_po w=0.35 l=85
xru7 uv6 uvtap vss sky130_fd_pr__res_high_po w=0.35 l=85
xru8 uvtap uv8 vss sky130_fd_pr__res_high_po w=0.35 l=85
xru9 uv8 uv9 vss sky130_fd_pr__res_high_po w=0.35 l=85
xru10 uv9 uv10 vss sky130_fd_pr__res_high_po w=0.35 l=85
xru11 uv10 uv11 vss sky130_fd_pr__res_high_po w=0.35 l=85
xru12 uv11 uv12 vss sky130_fd_pr__res_high_po w=0.35 l=85
xru13 uv12 uv13 vss sky130_fd_pr__res_high_po w=0.35 l=85
xru14 uv13 uv14 vss sky130_fd_pr__res_high_po w=0.35 l=85
xru15 uv14 vss vss sky130_fd_pr__res_high_po w=0.35 l=85

* comparator, tap against vref
* lvt pair in weak inversion, 50 nA a side, which still decides at 0.9 V of supply at ss and 0 C
xcp1 cmp_mirror uvtap cmp_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to xcp1
xcp2 cmp vref cmp_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp3 cmp_mirror cmp_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched to xcp3
xcp4 cmp cmp_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.1 of the nbias unit
xcp5 cmp_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cell_ok = cmp, squared up
xop cell_ok_n cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xon cell_ok_n cmp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xop2 cell_ok cell_ok_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xon2 cell_ok cell_ok_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* low = not cell_ok, released slowly
* No hysteresis, so the operating point has one solution at every supply. Instead low asserts at
* once and releases through a starved pull-down into its capacitor, about 1.3 us after the cell
* has come back. The capacitor returns to vdd, so low is asserted while the supply ramps up.
* Regular Vt, so that the pull-up does not leak past the starved pull-down when fast and hot.
xlp low cell_ok vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln low cell_ok low_starve vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.1 of the nbias unit
xls low_starve nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.16 pF
xlc low vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* run = not (hold or low)
xrp1 run_mid hold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrp2 run low run_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrn1 run hold vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrn2 run low vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* held = not run
xhp held run vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhn held run vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pull_on = run, rising about 1 us late, and pull_off its complement
* pull_on also lets nr_fast's spike paths act. In the start-up runs at the three corners the rail
* has come up to vset by then.
* On release first must come down from vdd before XM6 conducts, and with XM7 reconnected at once
* vset sagged about 70 mV below the rail's level in a deep dip. XM7 is reconnected once first has
* come down, on a 26 nA copy of the core current into about 60 fF, and opened at once.
xpo1 pull_on held pull_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpo2 pull_mid pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpon pull_on held vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 50 fF
xpoc pull_on vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xpfp pull_off pull_on vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpfn pull_off pull_on vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* keeper
* While the OTA is held its output devices are off, and this small OTA alone closes the slow loop,
* so that vset stays defined at DC and the regulation holds below the threshold. It has no Miller
* capacitor and slews vset at about 50 mV/us, which also carries vset up from vref in the start-up
* window. It stays on until XM7 is back, so that it catches the push of XM6 while first comes down
* on release. Off while the OTA runs, since two integrators on vset would fight over their offsets.
* weak inversion for gm, since the mirror below it runs at unequal Vsd
xk1 vset fb ktail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* matched to xk1
xk2 kmirror vref ktail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* weak inversion, so that xk4 stays saturated with 0.15 V across it at 1.1 V, and long against
* the difference in Vsd between the two
xk3 kmirror kmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
* matched to xk3
xk4 vset kmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
* unit mirror of nbias, 1 uA
xk5 ktail_sw nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk6 ktail pull_off ktail_sw vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends nr_bias
