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
