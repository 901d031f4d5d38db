# Model of output voltage and noise

`northrail/model.py` predicts the rail at every trim code and load, and its noise from 100 Hz to
10 kHz, from a handful of block parameters. We use it for what the transistors are too slow for:
1,000-draw trim yields at each corner, and a quick look at what a change in one block does to the
rail. The command bench `model` (`northrail/model_bench.py`) fits the parameters from block
simulations at the corner being run and then checks the model against the whole regulator over
all 32 codes, so a model that drifts from the circuit fails CI.

## Output voltage

The slow loop holds fb at vref plus the OTA's offset, and the fast loop makes vout follow vset.
Written out with the OTA's finite gain:

| Equation | Meaning |
|---|---|
| fb = beta(k) vout + e_tap(k) | divider at code k |
| vset = V_set0 + A_0 (V_ref + V_os - fb) | OTA in the slow loop |
| vout = vset + V_f(I) | fast loop with its static error at load I |

so vout = (A_0 (V_ref + V_os - e_tap) + V_set0 + V_f) / (1 + A_0 beta). With A_0 near 10^5 the
fast stage's few millivolts of error reach the rail divided by about 60,000, which is why the load
regulation of the whole regulator is in the microvolts.

beta(k) follows the tap plan of `northrail/divider.py`: the units below tap k (256 - k of them)
over all 380. In a mismatch draw every unit gets its own resistance. e_tap(k) is the shift that
junction leakage of the tap switches causes. Every tap carries one switch terminal and fb carries
one terminal of every switch, so a current I_j is drawn at each of the 32 taps and 32 I_j flows
from tap k through the selected switch (R_on) into fb. Superposition over the string gives

e_tap(k) = -I_j (sum over taps m of R_tr(k, m) + 32 (R_tr(k, k) + R_on)),

where R_tr(a, b) is the string's transfer resistance between two nodes. A unit test checks this
against a nodal solution of the string with mismatched units.

## Noise

Three sources reach vout, each through its own transfer. The OTA's input noise and the divider's
noise at fb pass through A / (1 + A beta), which is 1/beta well inside the slow loop's bandwidth.
The fast loop's input-referred noise passes through 1 / (1 + A beta), so the slow loop suppresses
it at low frequency. A(f) is a single pole, A_0 / (1 + j f A_0 / f_u). The densities are taken on
the same 50-point-a-decade grid as the regulator's .noise and integrated over 100 Hz to 10 kHz.

## Parameters and where they come from

The bench runs three blocks at the corner, each loaded as in the regulator and drawn from the
same netlists as the regulator's benches (nr_pass, nr_fast and nr_ota from their extraction).

| Parameter | Block testbench |
|---|---|
| V_os, V_set0, A_0, f_u, e_ota | nr_ota with its own nr_bias, vset returned to fb through a 0.35 V level shift that is closed only at DC; op, AC and .noise referred to fb |
| V_f(50 uA), V_f(500 uA), e_fast | nr_fast, nr_pass, nr_bias and the divider at code 16, vset held by a source; DC sweep of the load and .noise referred to vset |
| R_u, I_j, R_on, e_div | nr_divider at code 16 with vout held at 0.95 V; string current, drain current and conductance of the selected switch (I_j is its current over 32), .noise at fb |
| sigma of V_os, V_f and of one unit | 32 fixed-seed mismatch runs of the same three blocks (seeds 1001 to 1032), with the kit's mismatch switched on in the corner's own models |

The sigma of one unit comes from the spread of beta(16): with a units above the tap, b below and
N in all, var(beta) = a b sigma_u^2 / N^3.

From the model runs of `make yield` on 2026-12-25 (the three corners of `signoff sim
signoff/north_rail.toml model`):

| Corner | V_os | A_0 | f_u | V_f at 50 / 500 uA | R_u | I_j | R_on | sigma V_os | sigma unit | sigma V_f |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 1.1 uV | 109.8 dB | 104 kHz | 0.51 / -1.64 mV | 1250 Ohm | 0.62 pA | 1.6 kOhm | 905 uV | 1.13 % | 4.6 mV |
| slow | 0.8 uV | 105.2 dB | 77 kHz | -4.07 / -5.90 mV | 1394 Ohm | 0.60 pA | 31.6 kOhm | 905 uV | 1.13 % | 5.2 mV |
| fast | 1.8 uV | 92.7 dB | 145 kHz | 7.28 / 3.25 mV | 1100 Ohm | 2.76 pA | 0.6 kOhm | 907 uV | 1.13 % | 4.3 mV |

Note that I_j at the typical and slow corners is ngspice's gmin of 1 pS across each junction at
0.6 V, not a junction current of the kit. The transistor runs carry the same conductance, so the
model must too. Only at the fast corner, 70 C, does the kit's junction leakage show, and there it
shifts vout by about 27 uV.

## Agreement with the transistors

The same bench runs the whole regulator at each of the 32 codes, one run a code from its own
operating point with the load swept from 50 to 500 uA, as the trim bench does, and runs .noise at
code 16. A single DC sweep over the codes fell back to gmin stepping at most codes and stopped a
few mV off the operating point at some of them (nr_bias failure notes). Figures from the
clean-clone CI run on commit c0e9b96, every leaf extracted:

| Corner | Worst difference in vout (limit 1.5 mV) | Model noise | Transistor noise | Ratio (0.8 to 1.25) |
|---|---|---|---|---|
| typical | 0.29 uV | 13.22 uVrms | 13.31 uVrms | 0.993 |
| slow | 0.23 uV | 13.84 uVrms | 13.98 uVrms | 0.990 |
| fast | 7.7 uV | 13.22 uVrms | 13.29 uVrms | 0.995 |

The noise figures are at 50 uA, the worse of the two loads. The model reads about 1 % low. The
bias noise reaches the rail through both the OTA and the fast stage, and in the model it is taken
once in each block, uncorrelated, which is the likely source of the small difference.

A tap plan that the netlist does not follow shows at once. The fault
`tests/cases/divider_tap_fencepost.patch` moves every tap of the generator one node towards vss.
The regulator then sits about one step high at every code. At code 16 that is 3.98 mV, well
inside the regulation row's 10 mV, and the trim would take it out. The model bench reads 4.52 mV
against 1.5 mV (typical corner, all cells schematic, `signoff sim` of 2026-12-25 on a patched
copy). Now that the regulator simulates the drawn divider, whose taps come from the layout
script, the same fault no longer reaches the model bench, and CI lists it as a miss (see the
pending list). A unit test compares the netlist's taps with the tap plan instead, and a layout
fault that moves the drawn taps is caught by the divider's ratio row.

## Spread before trim, model against transistors

| Source | Mean | Sigma | 3 sigma about the mean |
|---|---|---|---|
| Model, 1,000 draws a corner (`make yield`) | 0.01 to 0.03 mV | 1.54 mV | -4.6 to +4.7 mV |
| Transistors, 20 samples a corner (trim bench, clean-clone CI run of 2026-12-25) | -0.68 mV | 1.64 mV | -5.6 to +4.3 mV |

The two agree within what 20 samples can tell. The sigma of a 20-sample estimate is uncertain by
about 16 %, and the transistors' mean of -0.68 mV is 1.8 standard errors from zero. The model
carries three random parameters. Mismatch of the bias enters through the OTA's block runs, where
nr_bias sets the tail current, and mismatch of the fast stage is divided by the slow loop's gain.
The draws are nearly alike at every corner because these sigmas barely move with process and
temperature, and the same seed is used at each corner.
