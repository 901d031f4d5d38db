* nr_pass: pfet_01v8 pass device, 0.64 mm at L 0.15

.subckt nr_pass vdd gate vout

* 8 x 80 um in 5 um fingers, 0.64 mm total
* 500 uA at Vsd 0.19 V needs Vsg 0.89 V at ss and 0 C, so at 1.15 V the gate stays 0.11 V above the pull-down floor.
* Half the first cut's width halves the gate charge that a load edge asks of the fast stage.
* One instance stays below the 1.01 mm upper edge of the kit's width bins, which ngspice applies to the total width
xp0 vout gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28
xp1 vout gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28
xp2 vout gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28
xp3 vout gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28
xp4 vout gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28
xp5 vout gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28
xp6 vout gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28
xp7 vout gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28

.ends nr_pass
