* nr_ota supply rejection and open-loop gain in the slow-loop setting

.include ../ip/nr_ota.spice

* supply and bias
Vdd vdd 0 {vdd} ac 1
Ibias vdd nbias 1u
XMbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference
Vref vref_source 0 0.6
Rref vref_source vref 1k

Xota vdd 0 vref fb vset nbias vdd 0 vdd nr_ota
Cgate vset 0 300f

* loop break
* The feedback passes through a low-pass near 0.2 nHz, so the loop is closed for
* the operating point and open at every AC point.
Ecopy vcopy 0 vset 0 1
Rlow vcopy vdc 1
Clow vdc 0 1e9
Vinject vloop vdc 0 ac 0

* fast loop stand-in, a follower with one pole at 1.5 MHz
Efast vfast 0 vloop 0 1
Rpole vfast vpole 1k
Cpole vpole 0 106.1p
Ebuffer vout 0 vpole 0 1

* divider and trim tree
Rtop vout tap 175k
Rbottom tap 0 300k
Rtrim tap fb 100k

.control
set num_threads=1
op
ac dec 20 0.01 100meg
meas ac vset_supply_db find vdb(vset) at=1k

alter vdd acmag=0
alter vinject acmag=1
ac dec 20 0.01 100meg
let gain = db(v(vset)/(v(vref)-v(fb)))
meas ac gain_db find gain at=0.01
meas ac gbw_hz when gain=0 fall=1
.endc

.end
