# north-rail: 0.95 V capacitor-less LDO for one zinc-air cell

north-rail is a low-dropout regulator hard macro for SKY130. It turns one zinc-air cell (1.15 to
1.5 V) into an on-chip 0.95 V rail for up to 500 uA, with no external capacitor and no output
pin. It is meant for a hearing-aid SoC, where the rail must stay within a few millivolts of its
target after a one-time production trim while the cell's voltage falls over its life.

## Features

- 0.95 V output from a 0.6 V reference, trimmed in 32 steps of 3.5 to 4.5 mV
- within 5 mV after trim over 50 to 500 uA at every corner, over mismatch
- 99.7 mV dropout at 500 uA at the slow corner and 0 C
- stable with 0 to 100 pF on the rail and no minimum external load
- 67.6 mV worst undershoot for a 450 uA load step in 100 ns, settled to 2 mV within 2.4 us
- 75.8 dB or more supply rejection at 1 kHz
- 33.8 uA quiescent current at 1.3 V, including the 16 uA minimum-load sink
- 14 uVrms output noise from 100 Hz to 10 kHz
- start-up from a 10 us supply ramp with no load, a 100 or 500 uA sink or a resistor drawing 500 uA, without overshoot above 1.05 V at the three characterization corners
- a Python model of output voltage and noise that follows the transistors to within 8 uV over every code

## Block diagram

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

Two loops share the pass device. The fast loop compares vout with vset in an NMOS-input stage
(nr_fast) that drives the gate of the common-source pfet_01v8 pass device (nr_pass). It answers a
load step within a microsecond. The slow loop is a Miller-compensated two-stage OTA (nr_ota) with
an nfet_01v8_lvt input pair in weak inversion. It compares the divided output with vref and moves
vset until fb sits at vref, so it removes the fast stage's offset and load error at DC. While vout
lags far below vset, as it does when the rail starts into a load, a switch keeps a nulling path for
the fast stage's Miller capacitor, and the fast stage's spike paths wait until the OTA has taken
over. nr_bias is
a beta multiplier with a start-up circuit that holds the pass gate high and parks vset at vref
until the bias runs. It also holds an under-voltage detector at 1.125 V, which freezes the OTA
while the cell is below it, and a small keeper OTA that holds the slow loop meanwhile, so that a
dip of the cell neither winds the slow loop up nor switches the rail off. nr_divider is a string of 380 equal res_high_po units with one tap per code
and a static one-hot decoder.

## Pins

| Pin | Type | Level | Load and drive |
|---|---|---|---|
| vdd | supply | 1.15 to 1.5 V | the cell; 33.8 uA at rest plus the load |
| vss | ground | 0 V | |
| vref | analog input | 0.6 V | the gates of the OTA, its keeper and the under-voltage comparator at DC. During the start-up hold vset is parked on vref through a switch, so the source must settle that charge. Characterized with a 1 kOhm source impedance. |
| trim0 to trim4 | static digital inputs | 0 or vdd | CMOS gates of the divider's decoder, no DC current. trim4 is the MSB and code 16 is nominal. Characterized through 10 kOhm from the cell's rail. Must not change while the rail is in use. |
| vout | analog output | 0.95 V | 0 to 500 uA into 0 to 100 pF |

Code k sets vout = 0.6 V x 380 / (256 - k), from 0.8906 V at code 0 to 1.0133 V at code 31.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply, vdd | 1.15 | 1.3 | 1.5 | V |
| Junction temperature | 0 | 27 | 70 | C |
| Reference, vref | | 0.6 | | V |
| Load current | 0 | | 500 | uA |
| Load capacitance | 0 | | 100 | pF |

The three characterization corners are typical (tt, 1.3 V, 27 C), slow (ss, 1.15 V, 0 C, resistors
and capacitors high) and fast (ff, 1.5 V, 70 C, resistors and capacitors low).

## Electrical characteristics

Every transistor figure below was simulated with all five leaves taken from Magic's extraction
of their layout (capacitance only), and with estimated loads for the wiring between them, since
the macro's top level is not drawn yet. The table calls this the extracted leaves. Rows over mismatch use the kit's
mismatch models with the sign-off's fixed seeds.

<!-- characteristics: generated by tools/datasheet_table.py, do not edit by hand -->

Minimum, typical and maximum over the typical, slow and fast corners and every test condition named. Transistor figures come from the clean-clone CI run on commit de795a3 of 2026-12-26, which ended in an error because its model bench at the slow corner ran past signoff's 30-minute time-out while other runs shared the machine. The model rows come from the model bench runs of make datasheet on commit 34d8cc6 (signoff sim signoff/north_rail.toml model --corner typical, slow and fast).
The typical column is the worst figure at the typical corner.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Netlist |
|---|---|---|---|---|---|---|---|
| Output error at mid-code | code 16, 50 and 500 uA | 0.00964 | 0.0134 | 0.301 | mV | at most 10 mV | extracted leaves |
| Output error after trim | 20 mismatch samples a corner, 50 and 500 uA | 0.0776 | 1.95 | 1.97 | mV | at most 5 mV | extracted leaves |
| Output error before trim | code 16, mean and 3 sigma of 20 mismatch samples | -5.47 |  | 3.89 | mV | reported | extracted leaves |
| Undershoot | 50 to 500 uA in 100 ns, 0 and 100 pF | 48.9 | 56.7 | 67.6 | mV | at most 70 mV | extracted leaves |
| Overshoot | 500 to 50 uA in 100 ns, 0 and 100 pF | 40.4 | 51.9 | 55.9 | mV | at most 70 mV | extracted leaves |
| Settling to 2 mV | either edge, 0 and 100 pF | 1.83 | 2.04 | 2.38 | us | at most 10 us | extracted leaves |
| Fast-loop phase margin | 50 to 500 uA, 0 to 100 pF | 50.5 | 55.2 | 65.9 | deg | at least 45 deg | extracted leaves |
| Fast-loop phase margin, no load | sink only, 0 to 100 pF | 51.2 | 58.6 | 90.9 | deg | at least 45 deg | extracted leaves |
| Slow-loop phase margin | 50 to 500 uA, 0 to 100 pF | 66.3 | 78.4 | 80.6 | deg | at least 45 deg | extracted leaves |
| Dropout | 500 uA, output 10 mV down, slow corner |  |  | 99.7 | mV | at most 200 mV | extracted leaves |
| Supply rejection at 1 kHz | 500 uA, vdd 1.25 and 1.5 V | 75.9 | 82.2 | 103 | dB | at least 45 dB | extracted leaves |
| Quiescent current | no load, typical corner |  | 33.8 |  | uA | at most 35 uA | extracted leaves |
| Output noise, 100 Hz to 10 kHz | 50 and 500 uA, reference excluded | 13.2 | 13.3 | 14 | uV | at most 30 uVrms | extracted leaves, .noise |
| Start-up peak | 10 us ramp, codes 16 and 31, 0 and 100 pF, no load, a 100 or 500 uA sink, or a resistor drawing 500 uA | 0.95 | 1.01 | 1.01 | V | at most 1.05 V | extracted leaves |
| Start-up time to 2 mV | from the start of a 10 us ramp, codes 16 and 31, 0 and 100 pF, no load, a 100 or 500 uA sink, or a resistor drawing 500 uA | 14.7 | 21.4 | 29.4 | us | at most 30 us | extracted leaves |
| Restart peak | cell dips to 1.1 and 0.9 V, 50 uA | 0.963 | 1.03 | 1.04 | V | at most 1.05 V | extracted leaves |
| Output after the 0.9 V dip, over its level in the dip | lowest after the return, 50 uA | 0.0047 | 0.0217 | 0.549 | mV | at least 0 mV | extracted leaves |
| Output held below the under-voltage threshold | 1.1 V against 1.5 V, 500 uA, slow corner |  |  | 6.39 | mV | at most 10 mV | extracted leaves |
| Model against transistors | 32 codes, 50 and 500 uA | 0.000226 | 0.000289 | 0.00772 | mV | at most 1.5 mV | model and extracted leaves |
| Model noise over .noise | code 16, 50 and 500 uA | 0.99 | 0.993 | 0.995 |  | 0.8 to 1.25 | model and extracted leaves |

<!-- end of characteristics -->

## Typical performance curves

The curves are drawn by `make datasheet` (tools/datasheet_plots.py) from fresh `signoff sim` runs
without mismatch, with every leaf extracted, on commit ec7c09d. `doc/datasheet/figures.md` gives the
exact command of each run.

![Load step](datasheet/load_step.png)

Load step of 50 to 500 to 50 uA with 100 ns edges at the slow corner, where the undershoot is
worst, into 0 and 100 pF (signoff sim load_step, slow corner, run of 2026-12-26).

![Fast loop](datasheet/loop_fast.png)

Return ratio of the fast loop at 500 uA and 100 pF, slow loop closed, at the three corners
(signoff sim loop_fast, run of 2026-12-26).

![Slow loop](datasheet/loop_slow.png)

Return ratio of the slow loop at 500 uA and 100 pF, fast loop closed, at the three corners
(signoff sim loop_slow, run of 2026-12-26).

The slow loop's return ratio has a second 0 dB region near 1 to 2 MHz (the OTA's failure notes
explain it), so the loop benches print the phase margin at the first crossover (pm_first_deg) and
the least gain margin over every -180 degree point (gm_db) beside the worst margin (pm_deg) that
the rows judge. In a run of signoff sim loop_slow (fast corner, 100 pF, 50 uA, schematic, run of
2026-12-25) they are 75.8 degrees at 88.8 kHz, 7.9 dB at 441 kHz and 62.4 degrees at the second
crossing, 2.24 MHz.

![Supply rejection](datasheet/psr.png)

Supply rejection at 500 uA against frequency at 1.25 and 1.5 V with each corner's process and
temperature (signoff sim psr, run of 2026-12-26).

![Output noise](datasheet/noise.png)

Output noise density at the typical corner, 50 and 500 uA, reference excluded (signoff sim noise,
run of 2026-12-26).

![Output against trim code](datasheet/model_codes.png)

Output against trim code at 50 and 500 uA at the three corners, model (lines) and transistors
(dots), with their difference in uV below (signoff sim model, run of 2026-12-26).

![Start-up](datasheet/startup.png)

Start-up from a 10 us supply ramp at the three corners, code 16 into the 500 uA sink with 100 pF,
and code 31 with no load and no load capacitor (signoff sim startup, run of 2026-12-26). At the
slow corner the loaded rail rings for about a microsecond near the end of the ramp, while vset is
still near vref, and then comes up to vset.

## Trim

The trim is done once in production at the tester's own corner. The rail is measured at code 16
at 50 and 500 uA. The code is then k = 16 - round((vout - 0.95 V) / LSB), with the step of the
tap plan at code 16 (3.97 mV). The rail is measured again at code k, and the code moves one step
if the error is still above half a step and the step reduces it. `northrail/trim.py` holds the
procedure. The trim bench runs it on the transistors for 20 mismatch samples a corner, and
`make yield` runs the same function on 1,000 draws of the model a corner.

| Corner | Untrimmed, mean and sigma (model) | Yield within 5 mV (model) | Worst after trim (model) | Worst after trim (transistors, 20 samples) |
|---|---|---|---|---|
| typical | +0.01 mV, 1.54 mV | 1000 of 1000 | 2.02 mV | 1.95 mV |
| slow | +0.01 mV, 1.54 mV | 1000 of 1000 | 2.02 mV | 1.95 mV |
| fast | +0.03 mV, 1.54 mV | 1000 of 1000 | 1.99 mV | 1.97 mV |

The model figures come from `make yield` of 2026-12-25 (`doc/yield.md`, seed 20261225), on the
netlist before the start-up change, and the transistor figures from the clean-clone CI run on commit
de795a3 of 2026-12-26. The fixed mismatch seeds draw other samples on the two netlists, and the 20
transistor samples spread with a sigma of about 1.5 mV before trim at the typical corner. Codes 15
to 17 cover every model draw. The 32 codes reach about 60 mV either side of 0.95 V, which leaves the
rest of the range for the reference's own error (the reference is outside this macro). The error
after trim is at most the half step of the code grid, well inside the 5 mV limit.

## Layout

All five leaves are drawn, and each passes DRC in KLayout and Magic and matches its schematic in
netgen in `signoff run signoff/core.toml`. They are not yet assembled into one macro, so the
macro's outline, pin positions, LEF and area are not available. The leaves alone cover
0.121 mm², so the macro will be larger than the 0.1 mm² aimed at.

| Cell | Width | Height | Area |
|---|---|---|---|
| nr_pass | 23.1 um | 53.1 um | 1,225 um2 |
| nr_bias | 121.0 um | 101.7 um | 12,304 um2 |
| nr_divider | 81.4 um | 113.9 um | 9,274 um2 |
| nr_fast | 152.8 um | 184.7 um | 28,209 um2 |
| nr_ota | 244.4 um | 288.2 um | 70,430 um2 |

![Drawn core](datasheet/core_layout.png)

The drawn leaves as layout/core.py writes them (make layout, run of 2026-12-26).

## Rows not met

Every row of the specification and of the project is met on the extracted leaves at the three
corners except the two stretch goals (clean-clone CI run on commit de795a3 of 2026-12-26; its model
bench at the slow corner ran past signoff's 30-minute time-out while other runs shared the machine,
so the two model rows at that corner gave no value in it, and the model bench runs of make datasheet
on commit 34d8cc6 give them). At the corner crossings the start-up peak and time rows are met too,
ss, 0 C and 1.5 V into a sink at a 2.5 ns step included (`make crossings` on commit 34d8cc6).

| Row | Limit | Best figure | Why it is missed |
|---|---|---|---|
| Quiescent current, stretch | at most 20 uA | 33.8 uA | The 16 uA minimum-load sink keeps the fast loop stable with no load. An adaptive-bias variant is later work. |
| Undershoot, stretch | at most 40 mV | 67.6 mV (fast, 100 pF) | The class-A fast stage slews the pass gate at the light end of the step. |

Start-up and dips of the cell are handled by an under-voltage detector at 1.125 V. While the cell
is below it the slow loop's OTA is frozen, a small keeper holds the regulation, and the pass gate
stays with the fast loop, so in a dip the rail runs in dropout rather than being switched off. With
no load, a 100 or 500 uA sink or a resistor drawing 500 uA, the rail is within 2 mV of its final
value 14.7 to 29.4 us after the start of a 10 us ramp, and a dip to 1.1 V or 0.9 V at 50 uA peaks
at 1.044 V on the return (clean-clone CI run on commit de795a3 of 2026-12-26). Below 1.125 V the
keeper, not the OTA, holds the output, so the dropout at 500 uA (99.7 mV at the slow corner) is set
by the keeper's output headroom rather than by the pass device.