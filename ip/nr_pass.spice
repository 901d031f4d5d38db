* nr_pass: pfet_01v8 pass device, 1.28 mm at L 0.15

.subckt nr_pass vdd gate vout

* 8 x 160 um in 5 um fingers, 1.28 mm total
* 500 uA at Vsd 0.19 V needs Vsg 0.85 V at ss and 0 C, so the gate stays 0.14 V above the pull-down floor
* One instance stays below the 1.01 mm upper edge of the kit's width bins, which ngspice applies to the total width
xp0 vout gate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=46.4 as=46.4 pd=338.56 ps=338.56
xp1 vout gate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=46.4 as=46.4 pd=338.56 ps=338.56
xp2 vout gate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=46.4 as=46.4 pd=338.56 ps=338.56
xp3 vout gate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=46.4 as=46.4 pd=338.56 ps=338.56
xp4 vout gate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=46.4 as=46.4 pd=338.56 ps=338.56
xp5 vout gate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=46.4 as=46.4 pd=338.56 ps=338.56
xp6 vout gate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=46.4 as=46.4 pd=338.56 ps=338.56
xp7 vout gate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=46.4 as=46.4 pd=338.56 ps=338.56

.ends nr_pass
