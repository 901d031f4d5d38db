# nr_bias: design failures

## Hold node did not follow the supply ramp

In the first start-up circuit the hold node was pulled up only by the stack of five long lvt
devices. During a 10 us ramp at the slow corner it reached 0.15 V and then fell, so the pass-gate
switch never closed and the core started by leakage near 1.14 V, after the end of the ramp.
The stack gives 0.35 nA at 0.6 V of supply and 3.9 nA at 0.8 V there, too little to charge the
gates on hold at the rate of the ramp. A 0.29 pF MIM capacitor from vdd to hold now drags it up during
the ramp (about 35 nA) and draws nothing at DC. The stack stays for DC start-up and slow ramps.

## Resistor voltage lagged while the start device was on

With the start device from pmirror to vss, the resistor voltage passed 10 mV only at 0.62 V of
supply in the fast corner, above the 0.6 V at which the pass device can conduct. The device held
pmirror low, which starved the K = 4 device of drain voltage, so little current reached the
resistor until hold fell. Its source now sits on rtop. The start current then flows through the
resistor and the mirror at once, the core conducts from 0.50 V (fast) and 0.59 V (slow), and the
device sits at negative Vgs once hold is low.

## Pass-gate switch leaked at the fast corner

The first pass-gate switch, pfet_01v8_lvt W 1 L 0.35, leaked 0.18 uA with its gate at vdd at
ff, 70 C. That is a real error current on the pass gate. At L 1 the leakage is 2.5 nA for each
um of width, so the switch is now W 8 L 1 (4 nA).

## Bias current moved 10 % over the supply range

With L 2 devices everywhere in the core, nbias moved from 0.97 to 1.07 uA between 1.15 and 1.5 V
at typical, because the drains of the K = 4 device and the mirror outputs follow vdd. L 4 for
the lvt mirror brings this to 7 % (0.97 to 1.04 uA). L 4 on the NMOS pair helped less and put
2 pF on ncore, which slowed the release of hold, so the NMOS stayed at L 2 and the pull-up stack
took its gates from nbias instead of ncore.

## Hold falls early on very slow ramps

This is not a failure, but it is the case to know. On a 1 ms ramp the coupling capacitor gives
almost nothing, the core's own leakage lifts ncore, and hold falls at 0.41 to 0.49 V of supply,
before the resistor reaches 10 mV (0.41 to 0.59 V). The core still conducts well before the
pass device can (0.9 V slow, 0.6 V fast), and at DC the zero state is not stable, because the
stack pulls hold up with nbias at zero and hold starts the core.

## An under-voltage comparator broke the operating point

To stop the slow loop winding up while the cell is below its range, we tried a comparator that
held the regulator whenever a res_high_po divider of vdd fell below vref (1.11 V rising, 1.08 V
falling, hysteresis from a switch across the top segment). It drove the existing hold node at
first, and then a NOR with hold into run. Both versions made ngspice's operating point fail: at
1.15 V and 500 uA, gmin and source stepping both stopped at typical, and at the slow corner
every regulator deck failed its operating point. Source stepping crosses the comparator's
threshold with the whole regulator switching state, and the hysteresis loop gives it a fold to
step across. With the comparator's output cut from run the same decks converged. The comparator
also ran out of headroom at the slow corner (lvt pair, tail and lvt mirror need about 1.2 V at
0 C), so it held the regulator at 1.15 V. A pull-down of W 0.42 L 20 made the kit's model
return NaN at the slow corner with the supply at zero; L 8 did not.

We removed the comparator. What stayed from that work is the hold's action inside the OTA (its
output device is switched off while the regulator is held) and vset waiting at vref rather
than at vss. The restart after a dip of the cell is still open, see the pending list.

## A clamp on the output instead of a re-armed hold

Since a re-armed hold broke the operating point, we tried to bound the output directly. A
comparator beside the bias compared fb with vref and lifted the pass gate once fb stood about
15 mV above vref (about 25 mV at vout), so the bound followed the trim code. On the extracted
core, at the fast corner with 0 pF and code 31, the restart peak fell from 1.320 V to 1.135 V, and
the typical and slow 0 pF points that were run gave 1.070 to 1.112 V. A lift four times stronger
gave 1.133 V. With the OTA also held while the clamp was tripped, the peak rose to 1.258 V, because
the comparator tripped about 0.5 us late on the rising supply. With a buffered comparator and a
lower threshold it was 1.206 V, and the clamp chattered on the return from the 1.1 V dip. During
the return vset had already followed vdd, so the fast stage pulled the gate down against the
lift. The start-up peak at typical, 100 pF, code 31 fell from 1.085 V to 1.058 V with the first
clamp. The clamp is not in the netlist. The start-up was later closed in the OTA (see its notes),
and the restart stays open.

## The re-armed hold, built as a freeze of the slow loop

The restart is now closed by the function that the comparator above was meant to give, built so
that the operating point keeps one solution. A res_high_po divider puts 8/15 of vdd against vref,
so the detector trips at 1.125 V, below the range and above every dropout inside it. It has no
hysteresis. low asserts at once and releases through a starved pull-down, about 1.3 us after the
cell is back. While low is up the OTA is frozen (nr_ota notes), the pass gate stays with the fast
loop, so the rail runs in dropout through the dip rather than being switched off, and a keeper
closes the slow loop alone.

Four slips were found on the way, all on the schematic:

- A keeper that was always on broke the operating point at the slow corner, at 1.15 V where the
  detector is idle. Two integrators on vset, each with its own offset, have no common balance, and
  Newton's method found none. The keeper now runs only while low is up.
- The first release stage drove the starved pull-down straight from the comparator, with an lvt
  pull-up. Its switching point sat near vdd, and a DC sweep put the trip at 1.127 V at the fast
  corner against 1.058 V for the comparator itself, so the 1.1 V dip tripped there and not at
  typical. Two plain inverters now square the comparator's output first, and the pull-up is
  regular Vt. The sweep then gave 1.118 to 1.123 V at the three corners.
- At 1.066 V the threshold left a band below the dropout of code 31 at 500 uA and the slow corner
  (about 1.077 V for the gate to reach its floor) in which the OTA still wound up. 1.125 V covers it.
- The keeper, a 5-transistor OTA, first left vout 12.5 mV low at 1.1 V and 500 uA (slow): its
  mirror output runs with 0.15 V across it against 0.6 V on the diode, and at L 2 that was a 10 %
  current error. Long mirror devices and a weak-inversion pair bring it to about 6 mV (dropout
  bench, schematic), against the 10 mV that defines dropout. Below about 1.04 V the keeper's
  output device runs out of room and the output falls, so the dropout figure at 500 uA is now set
  there, near 100 mV, and no longer by the pass device (54 mV before). The held_regulation row
  checks the keeper at 1.1 V.

## The model bench's mismatch samples slowed down

With the detector, the keeper and the start-up window in nr_bias, the model bench's deck of one
mismatch sample (the OTA with its own bias, and the fast stage with the pass device and the
divider, in one operating point) took about 50 s at the slow corner, against a few seconds before.
Dynamic and true gmin stepping failed on the larger matrix and source stepping finished the job.
Either half alone converged in 4 to 5 s. In the clean-clone CI run of 2026-12-25 the bench then ran
past signoff's 30-minute limit and its rows were not measured. The bench now runs the two halves
of every sample apart. Each half draws its own mismatch under the same seed, which the model only
uses as a spread, so nothing of its meaning changes.

## The code sweep stopped off the operating point

After the split, the model bench missed `model_agreement` at the slow corner by one point of its
code sweep. At code 3 and 500 uA the transistor output read 0.8944 V against 0.9012 V from the
model, while the other 63 points agreed within 1 uV. The sweep steps the trim bits as a whole
supply swing, so Newton from the previous point fails at most codes and gmin stepping finishes the
point. At that one point it stopped inside the default reltol of 1e-3 with fb 4.9 mV under vref and
every node of the OTA and the supervisor a little off (the start window's capacitor at 1.107 V
instead of the supply). Nothing in the supervisor had changed state, and the same deck outside
signoff's init (another solver path) gave 0.9012 V. We now run the code sweep at reltol 1e-4.
With signoff's init at the slow corner it then agrees with the model within 0.23 uV at all 64
points (a run of the codes deck alone on 2026-12-25). The sweep takes about 8 minutes there.

## The drawn bias releases later

On the extracted nr_bias run rises 0.46 to 1.36 us later than on the schematic, because the
wiring adds about 50 fF each to low and to the comparator's output, and the release delay is a
starved pull-down into low. The start-up time at the slow corner moved from 26.7 to 28.3 us
(limit 30 us, `startup` at the slow corner on all five extracted leaves, 2026-12-25). The row is
still met, with 1.7 us left.

With all five leaves extracted, the sweep at reltol 1e-4 stopped off again at the slow corner, at
code 11 (5.5 mV) and code 14 (9.3 mV), both at 500 uA. The model bench now runs every code alone
from its own operating point, as the trim bench does, with `dc iload` from 50 to 500 uA. Those
three codes then agree with the model within 0.2 uV (runs of the trim deck on the model bench's
slow netlist, 2026-12-25). The 32 runs take about 11 minutes at the slow corner.

With every leaf extracted, the slow corner of the model bench ran past signoff's 30-minute limit
in the clean-clone CI run on commit 9b4f3da. Its block operating point took about 6 minutes, its
32 mismatch samples about 15 and its 32 code runs about 16 on a loaded machine, and the run was
stopped after its rows (the other 30 were met). The bench now runs its mismatch samples and its
codes four at a time, each run in its own folder. In the run on commit c0e9b96 its slow corner
took 1184 s.
