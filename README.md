# north-rail

north-rail is a capacitor-less low-dropout regulator hard macro for a hearing-aid SoC on SKY130.
It runs from one zinc-air cell (1.15 to 1.5 V, 0 to 70 C) and delivers an on-chip 0.95 V rail at
up to 500 uA into 0 to 100 pF, with no output pin. The output is set by a 5-bit production trim
of about 4 mV a step. The 0.6 V reference and the trim code come from outside the macro.

On a fresh machine with the SKY130 kit under `$PDK_ROOT`, ngspice 45 and the `signoff` command,
two commands set up and run it from a clean clone:

```
make         # Python environment, divider netlist and core layout, then the regulator benches at typical
make test    # unit tests, signoff run on every configuration, and the pending list
```

Regulation uses two loops. A fast loop compares vout directly with a reference node (vset) in an
NMOS-input current-mirror stage, which drives the gate of a common-source pfet_01v8 pass device.
The stage also holds the regulator's minimum load, a 16 uA sink on vout whose gate is held by a
slow RC, so that it gives way in a dip and grows exponentially in an overshoot.
A slow loop, a Miller-compensated two-stage OTA with an nfet_01v8_lvt input pair in weak inversion,
compares the divided output with 0.6 V and drives vset. The slow loop sets the DC level and
removes the fast stage's offset, so the fast stage only needs speed and moderate gain.

```
 vdd ──────────┬──────────────────────────────┬─────────────┐
               │                              │             │
          ┌────┴────┐  nbias             ┌────┴───┐     ┌───┴──────┐
          │ nr_bias ├───────────┬────────┤nr_fast │gate │ nr_pass  │
          │(+ hold) │           │  vset ─┤ (+Cm)  ├─────┤ pfet_01v8│
          └────┬────┘           │ ┌──────┤ vsense │     └───┬──────┘
               │           ┌────┴─┴─┐    └────────┘         │
 vref (0.6 V) ─┼───────────┤ nr_ota ├── vset                ├── vout (0.95 V)
               │      fb ──┤ (+Cc)  │                       │
               │       │   └────────┘                  ┌────┴───────┐
               └───────┼───────────────── vout ────────┤ nr_divider ├── trim[4:0]
                       └───────────────────────────────┤            │
                                                       └────────────┘
```

## Blocks

Each leaf is one hand-written SPICE subcircuit in `ip/`, except the divider, which
`tools/gen_divider.py` writes (the generated file says so in its first line). The top level
`ip/north_rail.spice` wires the leaves, with estimated loads for the top level's wiring on fb
(15 fF) and nbias (30 fF), and ties vsense to vout. It also has a core subcircuit with both
loop-break points brought out, which the loop benches use.

All five leaves are drawn by `layout/core.py` (gdstk), and every regulator bench simulates them
from Magic's extraction (capacitance only). `signoff/core.toml` checks each leaf alone: DRC in
KLayout and Magic, LVS in netgen, and one block bench on its extracted netlist. The leaves are not
yet assembled into a top cell, so the macro has no layout, LEF or area of its own (see the pending
list).

| Leaf | Size (um) | Area (mm²) | Drawn as |
|---|---|---|---|
| nr_pass | 23 x 53 | 0.0012 | eight instances of 16 fingers, two to a row |
| nr_fast | 153 x 185 | 0.0282 | MIMs at the left, resistors and device rows at the right |
| nr_ota | 244 x 288 | 0.0704 | MIMs at the left (Cc and its copy 100 x 100 um each), device rows at the right |
| nr_bias | 121 x 102 | 0.0123 | mirror and K = 4 pair common-centroid, resistor rows with dummies, MIMs over the resistors |
| nr_divider | 81 x 114 | 0.0093 | 380 units in a 48 by 8 array with dummy columns, tap switches under the tap row, decoder below |

The leaves add up to 0.121 mm², over the 0.1 mm² aimed at for the macro, because nr_ota and
nr_fast keep their MIMs beside their devices. In nr_bias the mirror pair (xpa, xpb, with xpo's
halves around them) and the K = 4 pair (xnb among the four xna units) are common-centroid, and
each resistor row has a dummy body at both ends, shorted and tied to vss. In nr_divider every unit
is drawn alike, the taps are wired in string order from the tap plan of `northrail/divider.py`,
and fb runs between two vss lines away from vdd.

The two new block rows of `signoff/core.toml`, from a run of it on 2026-12-25 on the drawn leaves:

| Corner | nr_bias unit current (uA) | nr_bias run rises (us from the ramp's start) | nr_divider ratio error (ppm) |
|---|---|---|---|
| typical | 1.066 | 10.06 | 7.38 |
| slow | 0.819 | 12.34 | 10.63 |
| fast | 1.464 | 8.40 | 21.08 |

On the bias's schematic run rises 0.46 to 1.36 us earlier (9.42, 10.99 and 7.94 us), because the
wiring adds about 50 fF to low and to the comparator's output, which slows the release delay. A
tap drawn one unit off would read about 3900 ppm in the divider's row, and LVS would not see it,
because it merges the series units (the planted layout fault shows this).

![Drawn core](doc/core_layout.png)

The plot is drawn by `make layout-plot` from the GDS of the five leaves that `make layout` wrote
on 2026-12-26 from this version of the script.

| Leaf | Contents | Quiescent current (typical) |
|---|---|---|
| nr_pass | pfet_01v8, L 0.15 um, 0.64 mm in eight instances | load + 21 uA |
| nr_fast | current-mirror OTA with an NMOS pair whose tail follows a limited 1/64 copy of the pass current, Miller capacitor (5 pF) to the pass gate with an lvt nulling device in triode biased from a 1/128 copy, and a switch on vset that gives Cm a 6 kOhm path while vout lags far below vset, capacitively coupled spike paths in both directions that act once pull_on has risen after a release (the undershoot path's offset taken from a replica detector, so that a rising cell does not fire it), and the adaptive 16 uA minimum-load sink on vout | about 9 uA at no load, with 17 uA for the sink |
| nr_ota | lvt input pair, cascoded lvt mirror, Cc (20 pF) returned to a cascode source, 1 pF from vset to vss against start-up ringing, output stage frozen while run is low (first pinned to vdd, the pull-down opened), a capacitor that lets the cascode bias follow the start-up ramp | 2.4 uA |
| nr_bias | beta multiplier (K = 4, res_high_po) with start-up, hold switches on the pass gate and vset (parked at vref), an under-voltage detector at 1.125 V (res_high_po divider against vref, released about 1.3 us after the cell returns), and a small keeper OTA that holds the slow loop while the OTA is frozen | 3.2 uA |
| nr_divider | 380 equal res_high_po units (about 475 kOhm), static one-hot decoder, 32 NMOS tap switches | 2 uA |

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd | supply | 1.15 to 1.5 V | zinc-air cell |
| vss | ground | 0 V | |
| vref | input | 0.6 V | drives the gates of the OTA, its keeper and the under-voltage comparator, and charges vset through the park switches while the bias starts |
| trim0 to trim4 | input | 0 or vdd, static | trim4 is the MSB, code 16 is nominal |
| vout | output | 0.95 V | 0 to 500 uA, 0 to 100 pF |

Code k gives vout = 0.6 V x 380 / (256 - k), from 0.8906 V at code 0 to 1.0133 V at code 31,
with steps of 3.5 to 4.5 mV.

## Start-up and dips of the cell

At power-up the bias core starts at 0.5 to 0.6 V of supply. Until it runs, nr_bias holds the pass
gate at vdd and parks vset at vref, and the OTA's output stage is off. Then the pass gate is
released and the fast stage takes vout to vset. The OTA stays frozen while the cell is below
1.125 V, and meanwhile a small keeper OTA lifts vset from vref and the OTA's two cascode biases
follow the ramp, pbias through XCP and vcas's own bias through XCV. About 1.3 us after the cell
passes 1.125 V the OTA takes over and brings vset to its target. The spike paths of the fast stage stay off until pull_on rises a few us later, because
with vout far below vset they fire in turn and ring with the fast loop. The rail is within 2 mV of
its final value 14.7 to 29.4 us after the start of a 10 us ramp, with no load, a 100 or 500 uA
sink or a resistor drawing 500 uA (the 60 start-up points of the clean-clone CI run on commit
de795a3, every leaf extracted). The drawn bias releases about 1.6 us later than
its schematic at the slow corner.

The SoC's load is on the rail from the start, since the macro has no power-good output. The
start-up rows therefore load vout with a sink that falls linearly to zero below 0.2 V, as a
digital load does, and with a resistor. While vout is below about 0.55 V the nulling device is
off, so a switch on vset closes a 6 kOhm path for Cm whenever vout lags far below vset. At the
slow corner the rail still rings for about a microsecond near the end of the ramp, while vset is
near vref, before it comes up (see the datasheet's start-up curve).

When the cell later falls below 1.125 V the same detector freezes the OTA again: its first stage is
pinned, so it cannot wind up, and its pull-down is opened, so vset keeps its charge. The pass gate
stays with the fast loop, so the rail runs in dropout, about 15 mV below a 0.9 V cell at 50 uA,
instead of being switched off. When the cell returns, vout rises only as far as vset and the OTA
resumes. The keeper holds the regulation at DC below the threshold, so a cell that stays low is
regulated too, down to about 1.04 V at 500 uA (slow corner).

## Trim procedure

At the corner being trimmed, vout is measured at code 16 at 50 and 500 uA. The code is then
k = 16 - round((vout - 0.95 V) / LSB), with the LSB of the divider at code 16 (3.97 mV). The
output is measured again at k, and the code moves one step if the error is still above half an
LSB and the step helps. `northrail/trim.py` runs this procedure on the transistor netlist, one
ngspice run a code, with only the code changed between runs so that a mismatch sample is drawn
alike in every run. `make yield` runs the same function on 1,000 Monte Carlo draws of the model
at each corner and writes `doc/yield.md`. Its run of 2026-12-25 trimmed every draw to within
5 mV (worst 2.02 mV), from an untrimmed sigma of 1.54 mV.

## Model

`northrail/model.py` writes the rail at every code and load, and its noise from 100 Hz to 10 kHz,
from the OTA's offset and gain, the fast loop's static error, the divider's tap plan with its
unit resistance and switch leakage, and the three blocks' noise densities. The command bench
`model` fits these parameters from block runs at the corner, with 32 fixed-seed mismatch runs for
the random ones, and compares the model with the whole regulator over the 32 codes at 50 and
500 uA and with its .noise figure. `doc/model.md` has the equations, the parameters at each
corner and how the model's spread compares with the transistors'.

## Results

Figures below come from the `signoff run signoff/north_rail.toml` of `.ci/run` on a clean clone
of commit de795a3 with an empty HOME, run on 2026-12-26 while `make crossings` and `make datasheet`
shared the machine. 36 of its 38 rows were met. The model bench at the slow corner ran past
signoff's 30-minute time-out, so the two model rows gave no value at that corner and the run ended
in SIGNOFF FAIL; the model bench runs of `make datasheet` on commit 34d8cc6 give those two rows at
the slow corner (0.000226 mV and 0.990), and their worst figures below are over all three corners.
The run was stopped during the planted faults, after the hold-switch fault had been caught.
`signoff/core.toml` ended SIGNOFF PASS in the same run. Every leaf is simulated
from Magic's extraction of its layout (capacitance only), which the Netlist column calls
"extracted leaves"; the top level's wiring between the leaves is the estimate on fb and nbias,
since the macro is not drawn yet. The corners are typical (tt, 1.3 V, 27 C), slow (ss, 1.15 V,
0 C, resistors and capacitors high) and fast (ff, 1.5 V, 70 C, low). Unmet items stand in
`signoff/pending` with their reasons.

| Row (limit) | Worst over the corners | Netlist | Status |
|---|---|---|---|
| Output error at mid-code, 50 and 500 uA (at most 10 mV) | 0.301 mV (fast) | extracted leaves | met |
| Output error after trim, 20 mismatch samples (at most 5 mV) | 1.97 mV (fast) | extracted leaves | met |
| Untrimmed error, mean and 3 sigma, 20 samples (stretch, reported) | -5.5 to 3.9 mV | extracted leaves | reported |
| Undershoot, 50 to 500 uA in 100 ns, 0 and 100 pF (at most 70 mV) | 67.6 mV (fast, 100 pF) | extracted leaves | met |
| Overshoot, 500 to 50 uA in 100 ns, 0 and 100 pF (at most 70 mV) | 55.9 mV (fast, 0 pF) | extracted leaves | met |
| Undershoot, stretch (at most 40 mV) | 67.6 mV (fast, 100 pF) | extracted leaves | stretch missed |
| Settling to 2 mV after either edge (at most 10 us) | 2.38 us (slow, 100 pF) | extracted leaves | met |
| Fast-loop phase margin, 50 to 500 uA, 0 to 100 pF (at least 45 deg) | 50.5 deg (fast, 50 uA, 100 pF) | extracted leaves | met |
| Slow-loop phase margin, 50 to 500 uA, 0 to 100 pF (at least 45 deg) | 66.3 deg (fast, 50 uA, 100 pF) | extracted leaves | met |
| Dropout at 500 uA, slow corner (at most 200 mV) | 99.7 mV | extracted leaves | met |
| Supply rejection at 1 kHz, 500 uA, 1.25 and 1.5 V (at least 45 dB) | 75.9 dB (slow, 1.25 V) | extracted leaves | met |
| Quiescent current, no load, typical (at most 35 uA; stretch 20 uA) | 33.8 uA | extracted leaves | met; stretch missed |
| Output noise, 100 Hz to 10 kHz (at most 30 uVrms) | 14.0 uVrms (slow) | extracted leaves | met |
| Start-up peak, 10 us ramp, codes 16 and 31, 0 and 100 pF, no load (at most 1.05 V) | 1.0133 V (slow, 0 pF, code 31, its final output) | extracted leaves | met |
| Output at the end of start-up, code 16, no load (0.94 to 0.96 V) | 0.950 V | extracted leaves | met |
| Bias resistor voltage after start-up (at least 10 mV) | 44.4 mV (slow) | extracted leaves | met |
| Model against transistors over the 32 trim codes, 50 and 500 uA (at most 1.5 mV) | 0.0077 mV (fast) | model and extracted leaves | met |

The project's own rows from the design review:

| Row (limit) | Worst over the corners | Netlist | Status |
|---|---|---|---|
| Fast-loop phase margin with no external load, 0 to 100 pF (at least 45 deg) | 51.2 deg (fast, 100 pF) | extracted leaves | met |
| Fast-loop phase margin at 5 pF and 80 uA, between the locked points (at least 45 deg) | 58.6 deg (fast) | extracted leaves | met |
| Slow-loop phase margin with no external load (at least 45 deg) | 69.4 deg (fast, 100 pF) | extracted leaves | met |
| Restart after dips of the cell to 1.1 V and 0.9 V, 50 uA (at most 1.05 V) | 1.044 V (fast, 100 pF, code 31) | extracted leaves | met |
| Lowest output after the 0.9 V dip, over its level in the dip (at least 0 mV) | 0.0047 mV (slow, 100 pF, code 16) | extracted leaves | met |
| Start-up peak into a 100 or 500 uA sink that falls to zero below 0.2 V, codes 16 and 31, 0 and 100 pF (at most 1.05 V) | 1.0133 V (slow, 0 pF, code 31, 500 uA, its final output) | extracted leaves | met |
| Start-up peak into a resistor that draws 500 uA at the code's output, codes 16 and 31, 0 and 100 pF (at most 1.05 V) | 1.0133 V (slow, 0 pF, code 31, its final output) | extracted leaves | met |
| Output at the end of start-up into the 500 uA sink or the resistor, code 16 (0.94 to 0.96 V) | 0.950 V | extracted leaves | met |
| Start-up time to 2 mV from the start of a 10 us ramp, codes 16 and 31, 0 and 100 pF, no load (at most 30 us) | 28.9 us (slow, 100 pF, code 31) | extracted leaves | met |
| Start-up time to 2 mV, the same, into the 100 or 500 uA sink or the resistor (at most 30 us) | 29.4 us (slow, 100 pF, code 31, 500 uA sink) | extracted leaves | met |
| Output at 1.1 V of supply, where the OTA is frozen, against 1.5 V, 500 uA, slow (at most 10 mV) | 6.4 mV | extracted leaves | met |
| Output ripple at rest, no load, 100 pF (at most 1 mV) | 0.0000005 mV | extracted leaves | met |
| Pass gate above the 0.15 V floor at 500 uA, slow (at least 0.05 V) | 0.108 V | extracted nr_pass | met |
| Least Vds - Vdsat at ss, 0 C, 1.14 V, 500 uA (at least 50 mV) | 65.9 mV | extracted leaves | met |
| OTA vset over vdd at 1 kHz, slow loop open (at most -55 dB) | -57.3 dB (fast) | extracted nr_ota | met |
| Tap switch resistance at codes 0, 16 and 31 (at most 100 kOhm) | 31.9 kOhm (slow) | extracted leaves | met |
| Divider noise over its 4kTR figure (0.8 to 1.25) | 0.976 (slow) | extracted leaves | met |
| Model noise over the transistors' .noise, code 16, 50 and 500 uA (0.8 to 1.25) | 0.990 (slow) | model and extracted leaves | met |

The devices added to nr_ota change the netlist that the fixed mismatch seeds draw on, so these 20
samples a corner are other samples than those of the earlier runs, and their untrimmed spread
(-5.5 to 3.9 mV, 3 sigma about 4.5 mV at typical) is narrower than the -7.3 to 7.1 mV of the run on
b4697b8. The model's 1,000-draw sigma of 1.54 mV in `doc/yield.md` comes from an older netlist.
The largest error after trim, 1.97 mV, is inside the 5 mV limit.

`signoff run signoff/core.toml` checks the five leaves alone, in the same CI run:

| Leaf | Row on its extraction (limit) | Worst over the corners |
|---|---|---|
| nr_pass | pass gate above the 0.15 V floor at 500 uA (at least 0.05 V) | 0.108 V (slow) |
| nr_fast | DC gain from vsense to the pass gate (at least 34 dB) | 34.7 dB (fast) |
| nr_ota | open-loop gain at 10 mHz (at least 70 dB) | 109.2 dB (fast) |
| nr_bias | unit mirror current after a 10 us ramp (0.5 to 2 uA) | 0.819 uA (slow) |
| nr_bias | run rises after the ramp's start (at most 30 us) | 12.3 us (slow) |
| nr_divider | fb over vout against the tap plan at codes 0, 16 and 31 (at most 1000 ppm) | 21 ppm (fast) |

Every leaf has zero DRC errors in KLayout and Magic and matches its schematic in netgen, and the
three planted layout faults are caught.

The regulator's blocks were also run once at the corner crossings that the ranges allow, outside
CI, with `make crossings` on 2026-12-26 on commit 34d8cc6; `doc/crossings.md` holds the tables.
The OTA's supply coupling is -56.6 dB at worst (fast, 70 C, 1.5 V, passives high), and the fast
loop's least phase margin there is 47.9 deg (fast, 70 C, 1.15 V, passives low, no load,
100 pF). The start-up runs use code 31, so they miss the mid-code final-output rows, which do not
apply to them. At ss, 0 C and 1.5 V with R and C high, start-up into sinks of 50 to 250 uA with
100 pF, at codes 16 and 31 and at a 2.5 ns step (the row startup_peak_converged), peaks at
0.957 V at code 16 and at its final output, 1.0133 V, at code 31, against 1.05 V.

The restart after a dip of the cell and the slow start-up were closed by one change. An
under-voltage detector at 1.125 V freezes the OTA while the cell is low, a keeper holds the slow
loop meanwhile, the undershoot spike path takes its offset from a replica detector so that a
returning cell no longer fires it, and both spike paths are kept off until pull_on rises after the
OTA's release. The change also moved the dropout at 500 uA from 53.8 mV to the figure in the
table, because below 1.125 V the keeper, not the OTA, holds the output, and its output device runs
out of room first.
The design review (SE-1 to SE-9) and the failure notes of nr_bias, nr_ota and nr_fast record the
attempts and the runs.

## CI time

`.ci/run` is budgeted at 30 minutes on 8 cores and takes longer. The table gives the clean-clone
CI run on commit c0e9b96 and the one on commit b4697b8, which added the loaded start-up rows
(36 more start-up runs, 48 in all). A bench's time runs from its first file to its last, so it includes the
time its runs waited for a free core.

| Part | c0e9b96 | b4697b8 |
|---|---|---|
| Unit tests | 16 s | 16 s |
| `signoff/core.toml` | about 40 s | about 20 s |
| `signoff/north_rail.toml`, rows | 2346 s | 1632 s |
| `signoff/north_rail.toml`, planted faults | 731 s | 497 s |
| Whole run | 52.5 min | 36.5 min |
| model bench (typical / slow / fast) | 639 / 1184 / 576 s | 447 / 732 / 323 s |
| quiescent | 1368 s | 1164 s |
| startup | not recorded | 1155 s |
| restart | 973 s | 610 s |
| loop_fast | 907 s | 451 s |
| loop_slow | 538 s | 275 s |
| trim | 482 s | 246 s |

Benches whose decks did not change took 15 to 50 % less time on b4697b8. What else ran on the machine
during the earlier run was not recorded, so the two columns compare the benches' shares rather
than their absolute times. The model bench at the slow corner, quiescent and startup are the long
poles, and the divider's planted fault reruns the model bench at all three corners. The whole run
stays over budget, and the pending list says so. The clean-clone run on commit de795a3 shared the machine
with `make crossings` and `make datasheet`; its rows took 5202 s, and its model bench at the slow
corner ran past signoff's 30-minute time-out, so it does not measure the budget.

## Using it

| Command | What it does |
|---|---|
| `make` | regenerates the divider and runs the regulator benches at the typical corner, then prints their table |
| `make test` | unit tests, `signoff run` on every configuration in `signoff/`, and the pending list |
| `make layout` | draws the five leaves with `layout/core.py` into `build/gds` |
| `make crossings` | runs each block's shortest bench at the corner crossings and writes `doc/crossings.md` |
| `make yield` | runs the model bench at the three corners, then the trim procedure on 1,000 model draws a corner, and writes `doc/yield.md` |
| `make datasheet` | runs the benches behind the datasheet's curves at the three corners and draws them into `doc/datasheet/` |
| `make tables` | gm/ID tables of nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt at the three corners into `build/tables` |
| `bash .ci/run` | installs the Python packages into `.venv` and runs `make test` |

The project needs ngspice 45 with the SKY130 kit under `$PDK_ROOT`, Python 3.11 with the packages
in `requirements.txt` (all served from PyPI), and the machine's sign-off command, `signoff`. The
benches are plain ngspice decks in `bench/`. signoff supplies their models, corners and mismatch
seeds and judges each figure against the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

north-rail contains no logic: the trim code is static and its decoder is static CMOS inside the
divider. The specification's logic checks (the Icarus reset test, the OpenROAD flow and the logic
fault) therefore do not apply.

## Documents

- `doc/design_review.rst`: the reviews of the plan and of later changes, and the cases found in simulation.
- `doc/failures/`: one note for each design failure met so far, with its cause and fix.
- `doc/datasheet.md`: the macro's datasheet, with its curves in `doc/datasheet/`.
- `doc/model.md`: the model of output voltage and noise, its parameters and its agreement with the transistors.
- `doc/yield.md`: the record of the last `make yield` (generated).
