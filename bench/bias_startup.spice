* bias_startup: nr_bias alone, unit current and release of run after a 10 us supply ramp
.include ../ip/nr_bias.spice

* supply ramp and reference
* The reference is already up when the cell is connected, as in the regulator's start-up bench.
vsupply vdd 0 pwl(0 0 10u {vdd})
vreference vref_source 0 0.6
rreference vref_source vref 1k

* fb at vref, so the keeper sits balanced
xbias vdd 0 vref vref nbias gate vset run start pull_on nr_bias

* nbias load
* Six unit mirrors stand for the gates that nr_fast and nr_ota hang on nbias, with the wire
* estimate of the top level. The first one is measured.
vunit vdd unit 0
xunit unit nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload1 vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2 vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload3 vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload4 vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload5 vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire nbias 0 30f

* pass gate and vset
* about the pass device's gate, and the OTA's Cc and vset capacitor
cgate gate vdd 1p
cvset vset 0 21p

.control
set num_threads=1
save v(vdd) v(run) v(nbias) i(vunit)
tran 10n 40u 0 20n

* run rises through half the final supply
let half = 0.5*vecmax(v(vdd))
meas tran run_time when v(run)=$&half rise=1
meas tran unit_current find i(vunit) at=39.9u
let run_us = 1e6*run_time
let unit_ua = 1e6*unit_current
print run_us unit_ua
.endc

.end
