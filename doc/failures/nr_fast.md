# nr_fast and nr_pass: design failures

## Current-buffer compensation rings

The first cut returned Cm from vout into the source of a PMOS cascode in the pull-up branch. The cascode carries the output-branch current, which is also what sets Gm, so its gm is close to Gm and the buffer pole gm/Cm lands on the crossover. One AC run at typical, 50 uA and 100 pF (cascode gate held by a bench source) showed it: the return ratio falls at 20 dB a decade to about 1.5 MHz, peaks by 2 dB near 3 MHz and crosses again at 4.9 MHz with 31 degrees of margin. Sweeping Cm from 3 to 24 pF gave 22 to 32 degrees and moved the crossing only from 4.4 to 5.0 MHz. A buffer with 4 to 5 times Gm would need about 20 uA more, which the quiescent budget does not hold.

We compensate with Cm straight from vout to the pass gate through a res_high_po nulling resistor instead (5 pF, about 10 kOhm). At the same point this gives 1.9 MHz and 58 degrees.

## The cascode does not fit at the fast corner

At ff and 70 C the pass device carries 10 uA at a Vsg of only 0.21 V, so the gate must reach vdd - 0.21 V with no external load. A pull-up cascode leaves the gate 0.25 V or more below vdd, and the pass device would then push more than the minimum load and lift vout. The pull-up is a single pfet_01v8_lvt current source, which reaches about vdd - 0.16 V at 8 uA. The gain at that point drops to 16 dB, because the pull-up leaves saturation, and the fast loop alone leaves vout 20 mV high there.

## A fixed nulling resistor cannot cover the minimum load

The pass device at L 0.15 has a gm/ID of only about 14 in weak inversion (slope factor near 2.7), so at 8 to 10 uA its gm is 115 to 140 uS, about the same as Gm. The zero sits at 1/(Cm (Rz - 1/gm_pass)), so at the minimum load with 100 pF the resistor must be well above 9 kOhm for the zero to help. Above the zero the return ratio flattens at about Gm Rz, and at 500 uA with 10 pF that plateau must stay below 1, which needs Rz under about 8 kOhm. No fixed value meets both. Typical corner, Cm 7.2 pF:

| Rz | no load, 100 pF | 500 uA, 10 pF | 50 uA, 10 pF |
|---|---|---|---|
| about 10 kOhm | 21 deg | 50 deg | 122 deg |
| about 19 kOhm | 34 deg | 10 deg | 38 deg |
| about 29 kOhm | 45 deg | 2 deg | 20 deg |

A resistor across Rz (shunted by a capacitor), capacitors on the mirror gates, and a series RC from the gate to vdd each moved the worst case between load points. The best of these (29 pF of Cm, 38 kOhm, and 4.6 kOhm with 20 pF from the gate to vdd) reached 46 degrees worst case at typical, but the load gate then slews so slowly that the undershoot at 100 pF is 240 mV. We kept the plain network. The no-load case with 100 pF stays at 18 to 21 degrees (45 degrees at the fast corner), and 500 uA with 10 pF at the slow corner has 35 degrees, which misses the specification's 45-degree row. A nulling resistor that tracks 1/gm_pass, or a higher minimum load, is what would close it. The minimum load would have to reach roughly 40 uA for a fixed resistor to work.

## Overshoot at 0 pF

With no load capacitor, vout moves by the gate's tracking error times the pass device's gm/gds, which is only about 7 at L 0.15. After the 500 to 50 uA edge the gate lags by about 11 mV at typical, so vout overshoots by 88 mV (78 mV slow, 106 mV fast). Changing Cm from 3 to 7 pF changed it by less than 10 mV, so the fix has to come from a faster gate drive or a spike path, not from the compensation.

## Width bins of the pass device

ngspice selects the kit's model bin from the total width of an instance, not the finger width, and the widest pfet_01v8 bin ends at 1.01 mm. A single 1.28 mm instance with nf fails to find a model. The pass device is eight instances of 160 um with 32 fingers each, which matches 5 um single fingers within 1.2 %. The same binning shifts current mirrors by up to 13 % when unit and copy differ in total width (nfet_01v8 2 um against 8 um with nf 4), so the tails and mirrors repeat the unit with m.

## Revised compensation for the whole regulator

In the closed regulator the 10 kOhm nulling resistor left 150 uA and 500 uA at 10 pF crossing at
20 to 40 MHz, where Gm times Rz flattens the return ratio above 1. We now use 7.2 pF and about
6 kOhm. In the fast-loop bench this gives 60 to 130 degrees at every locked point of the three
corners, with the crossover near 1.5 MHz at 50 uA and 100 pF.

## Overshoot at 0 pF needed a spike path

With the revised network the fast loop alone still overshot by 96 mV (typical), 86 mV (slow) and
113 mV (fast) at 0 pF, and undershot by 73 to 86 mV at 100 pF. The gate has to move about 0.3 V
across Cm and the pass gate within the 100 ns edge, which takes about 30 uA, and the stage slews at
9.7 uA. We added the plan's reserve lever, a capacitively coupled path in each direction. A 0.8 pF
capacitor from vout kicks a small detector, and a mirror drives the pass gate. An offset current
above the detector's rest current keeps each mirror off at rest.

The first version used detectors of 0.25 uA, an offset of 1.2 times and 1 to 48 mirrors at L 0.5.
It met the load step at typical, but in the trim run one mismatch sample in twenty at the typical
and slow corners had its overshoot mirror on at rest. That mirror then fed the pass gate with more
than the fast stage can sink, and the output fell to 0.33 V at 500 uA. The trim bench showed it as
an error of 295 to 622 mV. The detectors now run at 1 uA with an offset of 1.5 times, built from
equal units so that the kit's width bins do not shift the ratio, and all sixty trim samples hold.

The wider dead zone delays the undershoot path, because its mirror gate starts from vss at every
kick. A 1 to 16 mirror at L 0.15 charges about ten times faster than 1 to 48 at L 0.5, and took the
undershoot at 100 pF from 81 to 72 mV at the slow corner. The overshoot mirror stays lvt at L 0.5,
since at L 0.35 it leaked enough at rest, fast and hot, to hold the fast stage in its limit and
stretch the settling to 13 us. A regular-threshold overshoot mirror leaked nothing but cost 20 to
30 mV of overshoot at 0 pF.

## No-load stability is not reached

With only the minimum-load sink and the divider (about 10 uA) in the pass device, its gm is about
140 uS, because pfet_01v8 at L 0.15 has a gm/ID of only 14 to 16 in weak inversion. The output pole
at 100 pF then sits near 0.2 MHz, far below the crossover that the load step needs. The regulator
has 18 to 21 degrees at no load and 100 pF (typical and slow, spike path in place). A sink
of 16 uA lifted the 100 pF case by only 12 degrees, and a larger pass length gains little, since
pfet_01v8 at L 1 reaches only 18. A load-dependent tail current in the fast stage (adaptive bias),
so that Gm falls with gm_pass at light load, is the remedy we expect to work.

## Start-up overshoot

During start-up vset rises from vss once the bias runs, and vout should follow it through the fast
loop. In the first integrated runs the peak reached 1.10 to 1.23 V at typical against the 1.05 V
row. The overshoot spike path was the main cause. With a coupling time constant of 0.7 us (and later
0.25 us), a rise of only 0.05 to 0.1 V/us already cleared its dead zone, so the path held the gate
up and vout crept upwards while the OTA wound vset up to the rail. The slow loop then overshot.
The overshoot path now couples through about 55 kOhm (45 ns), so a start-up rise stays inside the
dead zone and a load edge, at 1 V/us or more, still kicks it. The peak is now at most 1.048 V at
typical and 1.031 V at slow.

Three other changes were tried first and are not in the netlist. A gate keeper of 0.2 uA with a
shorter coupling time constant on both paths brought the peak to 1.05 to 1.09 V at typical but cost
10 mV of load-step margin. Holding the pass gate until vset reaches 0.5 V (a vset detector and a NOR
on the hold switch) left vout at zero through the ramp but woke the stage fully unbalanced and gave
1.19 to 1.35 V. Without any spike path the peak was 1.24 to 1.27 V, because the NMOS pair does not
conduct while vset is below about 0.5 V and then wakes with a step.

The fast corner with 100 pF and code 31 still peaks at 1.21 V. There the OTA drives vset up fastest
and the pair wakes with the largest step. It is open.

## No-load margin closed with a load-dependent stage

With the slow loop closed, the fast loop's return ratio at no load and 100 pF peaks between
0.2 and 0.5 MHz and crosses 0 dB at 0.5 MHz, where the output pole (about 0.2 MHz with 10 uA
in the pass device) has already turned the phase. Each of these alone was run and was not enough
(typical, no load, 100 pF):

| Change | Margin |
|---|---|
| none | 14 deg |
| nulling resistance 4/gm of the pass device, ideal | 32 deg |
| Cc of the OTA 4 times larger | 20 deg |
| tail 1 uA, Cc 4 times larger, minimum load 16 uA | 40 deg |
| same with a fixed nulling resistor of about 25 kOhm | 53 deg, but 31 deg at 500 uA and 10 pF |
| tail from a 1/128 replica, ideal, fixed 15 kOhm | 40 deg, and 9 deg at 500 uA and 10 pF |

The stage's Gm and its nulling resistance both have to follow the load. The tail now takes a
limited copy of the pass current, and the nulling resistance is an lvt device in triode whose
gate sits one diode drop below vout, the diode fed with 1/128 of the pass current. The minimum
load is 16 uA and the OTA's Cc 20 pF. On the schematic this gives 47 degrees or more at every
point of the three corners. On the extracted core the worst point, no load with 100 pF at the
fast corner, fell to 44.7 degrees, and came back to 45.1 degrees once the wire loads on the drawn
nets were dropped and Cm's bottom plate moved off the gate. With the 1 pF on vset and the nulling
device at W 24 (the start-up change in the OTA notes) it is 46.5 degrees in the clean-clone CI run
of 2026-12-25.

The first real version took the nulling diode's current from the same limited copy as the tail.
Its resistance then fell only 2.3 times from no load to 500 uA, and the loop crossed at 10 to 40
MHz with 3 to 25 degrees above 150 uA. A second, unlimited replica fixed it.

A first try with the old lvt overshoot mirror latched the regulator off at the fast corner with
no load: the mirror leaks 2 to 3 uA into the gate when fast and hot, the weaker stage could not
sink it, the pass device turned off, and the load-dependent tail fell with it. The mirror is now
regular Vt. That cost overshoot at 0 pF (80 mV at the fast corner), and a detector capacitor of
1.6 pF with 28 kOhm, in place of 0.8 pF with 55 kOhm, took 7 to 8 mV of it back.

## Extraction took the undershoot over its limit

With the three core cells simulated from Magic's extraction, the undershoot at 0 pF reached
73.9 mV at the slow corner (66.7 to 69.7 mV elsewhere), against 58.5 mV at most on the
schematic of the same stage. The row stands open. These attempts were run on the extracted core
at the slow corner with 0 pF (`signoff sim signoff/north_rail.toml load_step`, ngspice's default
time-step control):

| Attempt | Undershoot | Overshoot, fast, 0 pF |
|---|---|---|
| as drawn, with the estimated wire loads on every net | 73.9 mV | 78.8 mV |
| wire loads only on the nets of the schematic blocks | 72.1 mV | 78.2 mV |
| and the bottom plates of Cm and both detector capacitors moved off the gate and the detector nodes | 71.9 mV | 77.8 mV |
| and a nulling diode of W 8 with a nulling device of W 56 (see the headroom below) | 72.7 mV | not run |

The last two rows of the table are in the netlist except the wider nulling devices. A run of the
same deck with a 0.5 ns step limit gave 70.8 mV, so the default step overstates the dip by about
1 mV and the row is missed either way.

The first dip at 0 pF lasts about 10 ns. Runs without the kit's ngspice settings (no
`ngbehavior=hsa`) gave 62 to 64 mV for the same deck and pointed at the extracted capacitance on
the gate. With the settings that signoff uses, moving 51 fF of plate capacitance off the gate
changed the figure by 0.2 mV. Those runs are not evidence for either limit.

## Overshoot at 0 pF, fast corner

The overshoot peaks at the end of the 100 ns edge, when the gate has just reached its final level.
The pull-up through the sense side falls with the load-dependent tail, and the overshoot path's
detector only clears its dead zone about 50 ns into the edge, so its mirror carries little before
the peak. Two changes were run on the extracted core (fast, 0 pF) and did not help:

| Attempt | Overshoot |
|---|---|
| as drawn | 77.8 mV |
| overshoot mirror of 72 units in place of 48 | 74.0 mV (no change against 73.9 mV in the same settings) |
| detector resistor of 56 kOhm in place of 28 kOhm | 78.4 mV (worse by 4.5 mV in the same settings) |

Both rows of this table after the first were run without the kit's ngspice settings, so only
the difference between them counts.

Three more changes were run with the kit's settings on the extracted core at 0 pF. None of them
is in the netlist.

| Attempt | Undershoot, slow | Undershoot, fast | Overshoot, fast |
|---|---|---|---|
| as drawn | 71.9 mV | 67.5 mV | 77.8 mV |
| undershoot mirror of 24 units in place of 16 | 72.1 mV | not run | not run |
| undershoot detector capacitor of 1.25 pF in place of 0.8 pF | 71.9 mV | not run | not run |
| 3.2 pF MIM from vout to vss inside the fast stage | 71.5 mV | 73.4 mV | 75.2 mV |
| 7.2 pF MIM from vout to vss | not run | 76.2 mV | 72.2 mV |

At the slow corner the first dip comes 11 ns into the edge, before the undershoot mirror conducts,
so the mirror and its detector do not reach it. Capacitance on vout trades undershoot for
overshoot at 0 pF. A pull-up that does not fall with the tail, and a first-dip path that does
not wait for the detector, are where we would look next.

A level clamp was tried next. A comparator outside the fast stage compared fb with vref and lifted
the gate through an lvt PMOS (W 8, L 1) once fb stood about 15 mV above vref, which is about 25 mV
at vout. On the extracted core at the fast corner with 0 pF the overshoot was 77.9 mV, no better.
The comparator's trip node has to fall about 0.4 V on at most 0.2 uA of excess current before
the PMOS conducts, which takes about 200 ns, and the overshoot peaks 100 ns into the edge. The
undershoot at the slow corner, 0 pF, rose to 72.4 mV with the extra gate capacitance. The clamp is
not in the netlist. The restart notes below say what it did there.

The start-up fix of the slow loop (1 pF on vset, see the OTA notes) and the nulling device that
went with it (W 24 in place of W 28) cost about 2 mV in both directions. In the clean-clone CI run
of 2026-12-25 the undershoot is 73.6 mV at the slow corner and the overshoot 79.7 mV at the fast
corner, both at 0 pF, and four more points sit between 69.6 and 70.4 mV. We kept the change,
because it closes the start-up row at every corner and these two rows were already open.

## Nulling sink in triode at the slow corner

The headroom report at ss, 0 C, 1.14 V and 500 uA finds the nulling diode's sink (`xnull_sink`)
in triode by 31 mV. At 500 uA it carries 3.9 uA from the 1/128 copy, which needs 0.17 V across
a W 2, L 2 device, and nz sits only 0.14 V above vss. A sink and diode of W 8 with a nulling device of
W 56 gave 67 mV of margin, but took the fast loop's no-load margin from 44.7 to 41.1 degrees and
the worst locked margin from 57.5 to 54.6 degrees, so it was not kept.

Widening only the sink and its diode (`xtrack`) keeps the nulling devices as they are. These
runs edited the two devices in the extracted netlist of the headroom bench at the slow corner
and ran the headroom report alone:

| Sink and diode | Sink current | nz | Margin |
|---|---|---|---|
| W 2, L 2 (as drawn) | 3.9 uA | 0.14 V | -30.9 mV |
| W 8, L 2 | 5.5 uA | 0.12 V | 17.9 mV |
| W 32, L 2 | 6.1 uA | 0.11 V | 44.0 mV |
| W 64, L 2 | 6.3 uA | 0.10 V | 50.4 mV |
| W 32, L 1 | 6.1 uA | 0.11 V | 52.7 mV |

Once the sink leaves triode it carries the replica's whole current, which is larger than 1/128
of the pass current because the replica sees 0.6 V across it against the pass device's 0.19 V.
More current through the nulling diode pulls nz down and lowers the nulling resistance at 500 uA,
so the margin grows more slowly than the sink's Vdsat falls. The last row meets the row, but it
puts about 0.55 pF on the track node and changes the resistance at 500 uA. The loop bench at no
load and 100 pF (fast) then gave 40.8 degrees against 45.1, and W 8, L 0.25 and W 16, L 0.5 gave
42.7 and 41.4 degrees, so none was kept. The row stands open.

## The pass gate lags a returning supply

The restart bench returns the cell from 0.9 V to 1.5 V in 2 us. In the dip the stage pulls the
pass gate down to 0.37 V, and on the return vout follows vdd until the stage has lifted the gate
again with a few uA. At the fast corner with 0 pF, code 31, and vset held by an ideal source for
diagnosis, vout still peaked at 1.174 V.

The undershoot path joins in. Its detector is a PMOS with its source on vdd and its gate coupled
to vout, biased from pref through about 0.28 MOhm. pref follows vdd at once, but the gate follows
it only through the resistor, about 0.22 us later, so a supply rising at 0.3 V/us looks to the
detector like vout falling by about 66 mV. During the return the undershoot mirror's gate sat at
0.54 V. With the level clamp of the overshoot notes in the regulator the clamp delivered 22 uA and
the pass gate only rose with vdd, and a clamp four times wider changed the restart peak by 2 mV
(1.135 V and 1.133 V). A lockout meant to measure the mirror's share (a capacitor from vdd into an
NMOS diode, mirrored onto the mirror's gate) did not act, because the falling edge of the dip had
left its sense node below ground, so that share is not measured. This is open, with the restart
row.

## Charge budget of the load step on the drawn core

Both peaks sit at the light end of an edge. The pass gate must follow Vsg = n Ut ln I, so it has
to move at n Ut (dI/dt) / I, fastest where the current is least. At 66 uA (50 uA of load and the
16 uA sink) and 4.5 uA/ns that is about 4.8 mV/ns at the slow corner and 5 mV/ns at the fast one.
We probed one run at each corner with 0 pF: the schematic stage with the extracted coupling
capacitances added (70.1 mV of undershoot against 73.6 mV with the stage fully extracted), and
the extracted pass device and OTA.

| Rising edge, slow corner, 0 pF | Figure |
|---|---|
| vout after 2.5 ns, and at the dip (11 ns) | -12 mV, -70 mV |
| load added by the dip | about 50 uA |
| pass gate movement by the dip | 20 mV, 1.8 mV/ns against 4.8 mV/ns needed |
| pull-down (xdown) at rest and at the dip | 3.4 uA, 4.5 uA |
| pull-up (xup) at rest and at the dip | 3.4 uA, 2.2 uA |
| Cm through the nulling device, at the dip | about 2 uA of pull-down |
| undershoot spike mirror at the dip | 0.1 uA (its gate has reached 0.11 V) |
| net pull-down, and the effective gate capacitance it implies | 4.3 uA, about 2.4 pF |
| deficit carried by the pass device's gds at the dip | about 14 uA (0.2 mS x 70 mV) |

So the gate needs about 12 uA of net pull-down from the first nanoseconds of the edge, and the
stage gives about 1 uA more than at rest. Its drive is set by the tail (2.7 uA at 50 uA of load)
and by the fold mirror, whose gate moved only 16 mV by the dip. The spike path has not left its
dead zone. At 0 pF the peak is set by the conductance on vout, not by capacitance, so every uA
of deficit costs about 5 mV.

The falling edge at the fast corner is the same story the other way. The gate rises from 1.013
to 1.112 V over the 100 ns edge, 1 mV/ns against the 5 mV/ns that 66 uA asks at 70 C. The pull-up
stays near 10 uA while the pull-down falls from 10.4 to 3.6 uA, and the overshoot mirror delivers
0.07 uA. The excess pass current at the end of the edge, about 20 uA, goes into the pass device's
gds and lifts vout by 80 mV.

Extraction costs about 17 mV of undershoot at the slow corner (56 mV with the schematic stage).
Added one group at a time to the schematic, the coupling capacitances on fold, set_load,
sense_load and tail (about 0.4 pF in all) add 8 mV, those on the gate 4 mV and those on comp 3 mV.
The stage's internal nodes run at 1 to 3 uA, so a few tens of fF on each is enough to slow it.

## The load step closed with an adaptive sink and a smaller pass device

The class-A stage can never give more than 2.5 times its tail to the gate, so we changed what the
gate has to do instead. Two changes together closed both rows on the extracted core.

The 16 uA minimum load left nr_bias and became a sink in nr_fast whose gate is held by a slow RC
(2 us) at the level that a replica with its source on vout sets. At DC it is a fixed 16 uA. On an
edge the gate stays put, so the sink falls towards zero in a dip and grows as exp(dV / n Ut) in
an overshoot, and above about 100 kHz it loads vout with I / n Ut, several times the pass device's
gds at light load. At 0 pF the peaks are set by the conductance on vout, so this is where the
16 uA buys most.

The pass device went from 1.28 mm to 0.64 mm. In weak inversion its gm at a given current does
not depend on the width, but the gate charge that an edge asks for halves. The gate floor row
keeps 0.11 V (at least 0.05 V) and the dropout row has a wide margin.

These runs used the schematic stage with the coupling capacitances of the previous extraction
added, the extracted OTA, and 0 pF (the stage fully extracted read about 3 mV higher at the slow
corner):

| Attempt | Undershoot, slow | Overshoot, fast | Quiescent, typical |
|---|---|---|---|
| as drawn before, fixed 16 uA sink | 70.7 mV | 79.5 mV | 31.0 uA |
| sink of 16 units W10 L1, body on vdd, straight to vss | 64.4 mV | 57.9 mV | 33.4 uA |
| the same without the spike paths | regulator lost at 500 uA | 62.7 mV | 32.0 uA, 4.4 mV of ripple |
| sink of 15 units W5 L0.35 | 53.8 mV | 46.5 mV | 46.2 uA |
| sink of 18 units W5 L1 over an NMOS diode | 67.8 mV | 62.1 mV | 31.3 uA |
| and the pass device halved, schematic pass device | 50.8 mV | 56.7 mV | 31.3 uA |
| and Cm 5 pF in place of 7.2 pF | 47.8 mV | not run | not run |

The short sinks only looked better because drain-induced barrier lowering ran them at 19 to
46 uA against a replica at 0.3 to 0.55 V of Vsd. An NMOS diode under the sink brings its Vsd close
to the replica's, and at L 1 the ratio stays within 4 % of 13.3 over the corners for 15 units, so
18 units give about 16 uA. A standing current in the undershoot path's mirror (no dead zone) was
ruled out before it was built, because the stage cannot sink it at no load (CR3-2).

On the drawn change, in the clean-clone CI run of 2026-12-25, the undershoot is 61.8 mV at worst
(slow, 100 pF; 46.4 mV and up elsewhere) and the overshoot 55.5 mV (fast, 0 pF). At 100 pF the
dip is set by the loop's crossover, about 0.7 MHz at 50 uA, no longer by the gate's slew. The
fast-loop margin is 55.9 degrees at worst (fast, no load, 100 pF) and quiescent current 31.3 uA.

The nulling sink's headroom closed with the same change. Four units of the nulling diode lift nz,
so xnull_sink stays saturated (65.9 mV of headroom at ss, 0 C, 1.14 V and 500 uA, extracted). The
first try doubled the nulling device only. Its resistance follows the ratio of nulling device to
diode, which had halved, so at 50 uA and 10 pF (slow) the loop crossed at 14 MHz with 36 degrees.
Four times the width brings the ratio back to 6 and the margin there to 72.6 degrees.

## The undershoot path fired on a returning cell

The undershoot detector's source sits on vdd while its gate follows pref through a 0.28 MOhm
resistor, about 0.22 us later. On the 2 us return of the cell (0.3 V/us) that lag gave the
detector about 66 mV more Vsg, its current rose well past the 1.5 uA offset, and the 16-unit
mirror pulled the pass gate down just as it had to rise. With vset held by an ideal source this
alone took the deep-dip restart to 1.128 V (fast, 0 pF, code 31).

The offset sink now mirrors a replica detector: the same two lvt units, biased from pref through an
equal resistor, with its 0.8 pF on vss in place of vout. A supply ramp raises both detectors alike,
so the offset follows and the mirror stays off, while a dip of vout still moves the real detector
alone. In the schematic runs of the restart bench on the final netlist (with the OTA's
under-voltage freeze of the nr_ota notes) the shallow dip peaked at 1.013 V at code 31 at every
corner, against 1.063 to 1.068 V at the fast corner before. The replica costs 1 uA of quiescent current and its own resistor and capacitor in the
layout. The load step, which moves vout and not vdd, keeps its rows (see the README's results).

## Start-up into a load rang in a limit cycle

The start-up bench ran with no load on vout and the restart bench with 50 uA, so no bench had
started the regulator into a heavy load. The macro has no power-good output, so the SoC's load is
on the rail from the start of the ramp. With a sink that falls linearly to zero below 0.2 V, or a
resistor that draws 500 uA at the code's output, the slow corner failed on the extracted leaves
(`signoff sim signoff/north_rail.toml startup --corner slow` on commit e216c02):

| Load | 0 pF, code 16 | 100 pF, code 16 | 100 pF, code 31 |
|---|---|---|---|
| 100 uA sink | never settles, 0.09 V at 80 us | peak 1.036 V | peak 1.112 V |
| 500 uA sink | never settles, 0.13 V at 80 us | peak 1.108 V | peak 1.115 V |
| resistor, 500 uA | met | peak 1.117 V | peak 1.118 V |

The nulling device is an lvt PMOS whose gate sits one diode drop below vout, so below about
0.55 V of vout it is off and Cm floats. With no load the rail passes through that range in a
fraction of a microsecond. Into a load it stays there while the pass device catches up, and the
fast loop, now without compensation, rang with the pass gate swinging between about 0.1 and 1.1 V
near 2 MHz. Once the OTA was released the two spike paths fired in turn on every edge of the rail
and kept the cycle going. At 0 pF the rail never reached vset. At 100 pF it escaped only after the
keeper and the OTA had wound vset up to the cell, and then followed vset above 1.05 V.

We tried three fixes, in runs of the start-up deck at the slow corner with the 500 uA sink.

1. A fixed 6 kOhm in place of the nulling device, on the schematic, started cleanly, but a fixed
   resistor cannot keep the fast loop's margin with no load (see above).
2. An lvt switch with its gate on vset, in series with 6 kOhm, across the nulling device. It
   conducts only while vout lags far below vset, so it is off in regulation and in a load step.
   On the schematic every load started cleanly. On the extraction the result depended on the
   switch's width. W 2 met the 500 uA rows, but a 100 uA sink at code 31 and 100 pF peaked at
   1.054 V. W 8, in a netlist that also had the longer pull_on delay described below, rang again
   after the release and peaked at 1.122 V. Without the switch the cycle stayed. With both spike paths held off by hand in the same netlists, W 2 and W 8 both
   started cleanly.
3. The switch (W 4) with both spike paths held off until pull_on rises, several us after the OTA
   is released, in place of only while it is held. The overshoot path's switch takes pull_on,
   and a local inverter drives the undershoot path's.

The third is built and drawn. A longer pull_on delay (0.13 pF in place of 50 fF) was also tried
against the 100 uA peak at code 31. Before the spike-path change it took that peak to 1.026 to
1.041 V and cost about 1 us of start-up time, and after the change the peak was 1.016 V without
it, so it was left out. On commit ec7c09d, in `signoff sim signoff/north_rail.toml startup` at the
three corners, every start-up row is met with no load, the 100 and 500 uA sinks and the resistor.
The highest peak is 1.029 V (typical, 0 pF, code 31, 100 uA sink), 1.016 V at the slow corner,
and the rail is within 2 mV of its final value 29.1 us after the start of the ramp at worst (slow,
0 pF, code 31, resistor), against the row's 30 us. A sweep of the sink at 20, 50 and 250 uA at the
three corners, outside CI, peaked at 1.035 V (typical, 0 pF, code 31, 20 uA) and settled within
29.0 us. Restart after the two dips, rerun at the three corners, peaks at 1.038 V as before.
