* nr_ota: slow-loop amplifier, two-stage with Cc returned to a cascode source

.subckt nr_ota vdd vss vref fb vset nbias run start pull_on

* input pair
* gm/ID 26 at 0.47 uA, 48 um2 a device for flicker noise and offset
XM1 cas1 fb tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
* matched to XM1, 110 mV over Vdsat at the slow corner
XM2 cas2 vref tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32

* input cascodes
* gm/gds 113 at the slow corner, weak inversion to keep the source high
XM1C mirror vcas cas1 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
* matched to XM1C, its source is the low-impedance return of Cc
XM2C first vcas cas2 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64

* cascoded mirror load
* 0.026 uA/um, same density as XM6 so the mirror node sits at the level of first
XM3 load1 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=4 nf=8 ad=20.88 as=20.88 pd=148.64 ps=148.64
* matched to XM3, Vsd 0.11 V and 67 mV over Vdsat at the slow corner
XM4 load2 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=4 nf=8 ad=20.88 as=20.88 pd=148.64 ps=148.64
* weak inversion, gm/gds 160 at the slow corner
XM3C mirror pbias load1 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64
* matched to XM3C, 0.43 V across it at the slow corner
XM4C first pbias load2 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64

* tail
* unit mirror of nbias, 1 uA, 64 mV over Vdsat at the slow corner
XM5 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sinks the current that XM11 feeds into the tail, 0.21 of the unit
XM5B tail nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output stage
* weak inversion, so vset reaches 1.05 V at the slow corner. L 6 needs more Vsg than L 4, which
* lowers first and gives XM4C room at ff, 70 C and 1.15 V, where it sat 25 mV from triode.
XM6 vset first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=6 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96
* unit mirror of nbias, 1 uA load
XM7 pull nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Opens XM7 while the OTA is held. Its 1 uA would take vset (21 pF) down about 1 V in a 20 us dip.
* Regular Vt for low leakage when fast and hot.
XM7S vset pull_on pull vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode bias
* 0.21 of the unit, sets the PMOS bias current
XM8 sink nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt cascode on XM8, gm/gds 58, keeps pbias current flat against vdd
XM8C pbias nbias sink vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 uA/um strong inversion, sits 0.12 to 0.15 V above the cascode Vsg
XM9 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* vcas has its own bias, apart from pbias. During the start-up window XCP's charging current
* runs through XM9, and when XM10 copied it, vcas rose to 0.95 V against 0.78 V at ss, 0 C and
* 1.5 V, cas2 followed, and Cc lifted vset ahead of a rail that lagged under load.
* as XM8
XM8V sink_v nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as XM8C
XM8CV pbias_v nbias sink_v vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as XM9
XM9V pbias_v pbias_v vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* matched to XM9V, long channel for a stiff vcas current
XM10 vcas pbias_v vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 0.5 pF, so that pbias_v lags a rising cell and XM9V conducts with the ramp. Its charging current,
* at most 0.5 pF times 0.15 V/us, is about a third of XM8V's. Without it vcas came up late at the slow
* corner, lifted vset in the same way, and the start-up fell into the fast loop's limit cycle.
XCV pbias_v vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* regular-Vt diode on the tail, 0.15 V above the lvt cascode Vgs
XM11 vcas vcas tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* compensation
* 20 pF, GBW about 100 kHz with the input pair gm of 12 uS, which keeps the slow loop near
* 60 kHz, well below the fast loop at no load
XCC vset cas2 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* The cascode sources still move with vdd by about 1 %. This copy of Cc on the
* other side makes that movement common mode, so it cancels in the mirror.
XCD cas1 vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* In a large swing Cc's return floats with vset, which is then left with a few hundred fF, and at
* start-up the slow loop rang between 0.45 and 1.27 V. 1 pF stops it. More took fast-loop margin.
XCL vset vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
* Cancels the ripple current that the gate capacitance of XM6 draws from first.
* About 25 fF, tuned at the slow corner for the L 6 output device.
XCX mirror vss sky130_fd_pr__cap_mim_m3_1 w=3.43 l=3.43

* hold and freeze
* While run is low (the bias starting, or the cell below 1.125 V) first is pinned to vdd, so that
* XM6 is off and first cannot wind down while vout can't follow, and XM7S opens XM7. A switch on
* vset alone loses against the output device, which the first stage drives fully on while vout is
* low. At W 1 L 4 first sat 0.13 V under a 0.9 V cell and XM6 drained vset backwards into it.
XMH first run vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pbias start-up
* The cascode gates on pbias hold about 3 pF, mostly to vdd, so pbias rises with the supply, and
* XM8's 0.21 uA took 8 us to pull it down once the bias ran, after the OTA had been released.
* During the start-up window XCP makes pbias lag the ramp, which turns XM9 on with it. XCP is cut
* off afterwards, because on a falling cell it held pbias up and starved the cascodes.
* 3.2 pF
XCP pbias_start vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCPS pbias start pbias_start vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends nr_ota
