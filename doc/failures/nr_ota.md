# nr_ota design failures

These notes cover the OTA of the slow loop. Figures come from schematic simulation in the
slow-loop setting of bench/ota_supply.spice, at 1 kHz with the loop open unless stated.

## Split-length input pair left vset tied to vdd

The first cut returned Cc to the middle of a split-length input device, with a plain PMOS mirror
load. vdd to vset was -15 dB at typical. The middle node is not a cascode source, because the
lower half is in triode. It follows its drain, and both drains follow vdd through the mirror. Any
difference in output conductance between the two sides also becomes a signal current that Cc
integrates. We replaced the split device with separate input devices and NMOS cascodes (XM1C,
XM2C) and returned Cc to the cascode source.

## The cascode source still moved with vdd

With cascodes the figure was about -26 dB. The cascode gate came from a PMOS current into a diode,
and that current changed by about 20 % per volt of vdd. The cascode source also moves by the supply
step divided by the intrinsic gain of the cascode, which is only 60 to 150 here. We made the bias
current stiff (XM8C on XM8, long XM9 and XM10) and added XCD, a copy of Cc from the other cascode
source to ground. Both cascode sources move together, so the two capacitor currents cancel in the
mirror. Without XCD the figure returns to about -40 dB.

## The output stage set a floor near -40 dB

Above the dominant pole the supply error at vset is roughly (GBW/f)/(A1 A6), where A1 is the
first-stage gain and A6 the intrinsic gain of XM6. At the slow corner XM6 has only 0.2 V across it
and A6 is 50 to 80, so a plain mirror load (A1 of a few hundred) gave -31 to -45 dB. We cascoded the
PMOS mirror (XM3C, XM4C, gate at pbias), which raises the DC gain to 105 to 110 dB at typical and
slow.

## Gate capacitance of XM6 at the slow corner

The same finite A6 makes first move by about 1/A6 of the ripple against vdd. The 1.4 pF of XM6
gate to source and body then draws a ripple current that Cc integrates, about -53 dB at the slow
corner. XCX (15 fF) on the mirror node draws the matching current on the diode side. It is tuned at
the slow corner and gives -68 dB at typical and -62 dB at slow.

## Resonance of the compensation loop near 3.5 MHz

Returning Cc to a cascode source leaves a lightly damped pole pair of the inner loop (Cc, cascode,
first, XM6). With XM6 at W 80 to 96 um, L 2 um, or without XCD, the slow loop's return ratio peaked at
-3 to +4.5 dB near 3.5 MHz. The large XM6 (W 160 um, L 4 um) adds capacitance on first and keeps the
peak at -6.6 to -7.9 dB. A resistor in series with Cc damped it too little and moved the GBW. This
margin should be checked again on the extracted netlist. In the whole regulator, at typical with
50 uA and 100 pF, the peak reaches +0.2 dB at 2.4 MHz, so the slow loop's return ratio crosses 0 dB
a second time there (with 126 degrees of phase margin, and 7.9 dB of gain margin at 0.5 MHz).

## Open: supply rejection at the fast corner

At ff, 70 C the lvt PMOS threshold is about 0.22 V, and XM6, which must stay in weak inversion to
reach 1.05 V at the slow corner, needs only 0.23 V of gate drive. That 0.23 V is all the room the
cascoded mirror has, so XM4C sits 22 mV above Vdsat and the DC gain falls to 90 dB. vdd to vset is
-50.5 dB at 1.5 V and -41 dB at 1.15 V against the -55 dB target. We found no sizing that meets the
slow-corner headroom of XM6 and this row together. In the closed slow loop the error is divided
again by the loop gain at 1 kHz (about 40 dB), so the regulator's supply rejection is not expected to be
limited here, but the block row is unmet.

## Bench: an inductor break gave garbage

Breaking the loop with a 1 GH inductor and a 1 F capacitor gave random AC results above 10 kHz once
the DC gain passed 100 dB. The bench now closes the loop through a VCVS copy of vset and an RC
low-pass of 1 ohm and 1 GF.

## A hold on vset alone lost against the output device

A run with the hold switch of the old size on vset (nfet W 2 L 0.5) and the cell held at 1.05 V
at the fast corner left vset near 1 V during the hold, because the first stage, seeing vout
low, drives the output device fully on. A switch 20 times wider held vset at 63 mV, but vset
jumped to 1.1 V within 0.12 us of release. The hold now also turns the output device off
(XMH, gate on run), so that vset rests on the switch and the first stage does not integrate.

## Supply coupling at the fast, hot, low-supply crossing

The crossing runs (`doc/crossings.md`) give -47.4 dB of vset over vdd at 1 kHz for ff, 70 C,
1.15 V with low resistors and capacitors, against -55 dB. The three locked corners give -56.9 dB
at worst and the other crossings -58.7 dB or better.

The supply reaches vset through first. vset is held, so XM6 loses its Vsd one for one with vdd,
and first has to move by gds6/gm6 more than vdd to keep the output current, while the mirror node
does not. At the crossing XM6 has only 0.2 V across it (gm/gds 65), so first moves 14.3 mV per
volt of supply against the mirror. The mirror's output cascode XM4C has 85 mV across it against
a Vdsat of 60 mV (gm/gds 6), so the mirror's output conductance at first is 31.6 nS (2.3 nS at
typical). That is 0.45 nA per volt in phase, and Cc (17.8 pF with C low) integrates it into
4.0 mV per volt at 1 kHz, -47.9 dB on its own. The other terms, found with zero-volt sources in
every branch at first, mirror, cas1 and cas2 in a private copy of the ota_supply deck (which
reproduces signoff's schematic figures to 0.01 dB), are small: XM6's gate against XCX -61.4 dB,
the input pair -74.5 dB, and Cc's own return less XCD -78.4 dB.

Only this crossing has both conditions. At ff and 70 C XM6's Vsg is 0.234 V, and XM4 takes
0.149 V of it (XM9's strong-inversion Vsg of 0.425 V less XM3C's 0.276 V), which leaves XM4C
85 mV. The 1.15 V supply leaves XM6 0.2 V. The locked fast corner has the same starved XM4C, but
first moves only 4.7 mV per volt at 1.5 V (-56.7 dB). The low-supply slow corners move first by
12.6 mV per volt, but XM4C has 381 mV there. The room cannot come from XM4, which is the
regulator's least headroom at the slow corner and 1.14 V (66.2 mV against 50 mV). The DC gain
falls from 109.8 dB at typical to 84.8 dB at the crossing.

Three sizings were run on the schematic of nr_ota (ota_supply at the three corners and the four
crossings, and headroom at the slow corner and 1.14 V). vset over vdd in dB, DC gain in
parentheses:

| Corner | Before | XM6 L 8 | XM6 L 8, XCX doubled | XM6 W 120 L 6, XCX 1.75 times |
|---|---|---|---|---|
| typical | -75.2 (109.8) | -74.5 (113.6) | -62.0 (113.6) | -62.2 (112.6) |
| slow | -67.8 (105.6) | -60.2 (109.3) | -64.7 (109.3) | -64.0 (107.8) |
| fast | -56.7 (90.5) | -76.0 (104.1) | -62.2 (104.1) | -62.3 (102.6) |
| slow_cold_top | -69.8 (110.9) | -70.4 (113.8) | -59.5 (113.8) | -60.1 (112.9) |
| fast_hot_bottom | -47.3 (84.8) | -54.9 (98.6) | -59.0 (98.6) | -59.6 (96.4) |
| slow_passives_low | -62.6 (105.6) | -56.9 (109.3) | -61.1 (109.3) | -61.8 (107.8) |
| fast_passives_high | -58.5 (90.5) | -71.5 (104.1) | -59.7 (104.1) | -60.2 (102.6) |
| least headroom, slow, 1.14 V | 66.2 mV | 66.3 mV | 66.3 mV | 66.3 mV |

A longer XM6 needs more Vsg, which lowers first and gives XM4C room (75 mV over Vdsat), and it
raises XM6's own gm/gds. At L 8 its gate doubled to 3.3 pF and XCX no longer matched it, so the
gate term rose and the crossing missed by 0.07 dB. With XCX enlarged every point meets, but XCX
then sets the figure everywhere and typical falls to -62 dB, because XM6's gate current depends
on how far first moves and no single XCX cancels it at both 1.15 V and 1.5 V. The third sizing
(720 um2 of gate rather than 1280 um2) is the best, -59.6 dB at worst. With it, loop_slow at the
typical and fast corners (schematic) kept at least 62.4 degrees, and its least gain margin fell
from 8.3 to 7.4 dB. The runs also show that the slow loop's return ratio peaks at +13.6 dB near
1.7 MHz before any change (fast, 100 pF, schematic), well above the +0.2 dB given above for an
earlier design, and crosses 0 dB again near 2.2 to 2.4 MHz with at least 56 degrees there.

None of the three is in the netlist. A change of XM6 must be drawn and run on the extracted
netlist, and its larger gate changes how first slews in the start-up and restart cases, so those
must be run before it is adopted. The case stays in `signoff/pending`.

## first winds down while the cell is low

In the restart bench at the fast corner (0 pF, code 31) the cell sits at 0.9 V for 20 us. vset is
pinned near vdd there, so Cc carries no current, and the first stage's 1 uA discharges first from
its rest level of vdd - 0.25 V to 0.18 V. When the cell returns at 0.3 V/us, the output device is
fully on and vset rises with vdd to 1.17 V. vout, whose pass gate lags as well, peaks at 1.32 V.
Holding first within 50 mV of the level at which XM6 carries a few times its rest current (an ideal
current into first, for diagnosis) left the return clean when it was combined with a clamp on the
pass gate.

A transistor version of that limit was reviewed and run by the review of the change (CR2-2 in the
review table). A one-finger replica of XM6 compared the drive with 16 times a 0.21 uA sink and
pushed the excess back into first. It held first as intended, but vset still rose from 0.89 V to
1.10 V within 1 us of the return, with XM6 inside the limit. Cc returns to a cascode source that
can sink only the tail current, so in a fast rise the cascode turns off, Cc stops loading vset, and
a few uA move vset at 0.2 V/us or more. Limiting the output current therefore does not bound vset,
and the limit is not in the netlist. A second version with a gain stage after the replica (an
NMOS inverter driving a PMOS into first) was run as transistors inserted into the extracted
netlist. At the fast corner its replica's sink carried about 0.4 uA rather than 0.21 uA, so XM6
ran at 3 uA inside the limit and the restart still peaked at 1.149 V. XCL, which cured the
start-up below, leaves the restart at 1.33 V, because there first winds down over 20 us.

## The slow loop rang during start-up

At typical with 100 pF and code 31 the hold releases at 0.71 V of supply, before the OTA's
cascode bias works, so first stays near vdd, XM7 pulls vset to vss, and vout drifts near 0.4 V
with the fast stage starved. vset then rises at the OTA's slew rate. Once vout passed about
0.6 V, vset swung between 0.45 and 1.27 V from 21 to 35 us at about 1.5 MHz, and vout peaked at
1.085 V.

While fb is below vref the mirror side of the first stage carries nothing, so first has no
pull-up. When Cc draws more than the tail current, the cascode XM2C turns off and Cc's return
floats up with vset. vset is then left with a few hundred fF of its own, and the uA currents of
XM6, XM7 and the input pair swing it by 0.5 V in 0.1 us. These runs on the extracted core at that
point did not cure it:

| Attempt | Start-up peak |
|---|---|
| none | 1.085 V |
| a PMOS switch that parks vset at vref during the hold | 1.070 V |
| a guard that held the OTA while vset stood about 100 mV above vout | 1.068 V, and the guard itself oscillated |
| an NMOS from cas2 to the tail, mirrored into first, to pull first up once Cc's return rises | 1.066 V |
| the gate clamp against fb of the bias notes | 1.058 V |

XCL, a capacitor from vset to vss, gives vset capacitance of its own in that state. With 5 pF
the ringing stopped after two cycles and the twelve start-up points peaked at 1.032 V at worst,
but the fast loop lost margin (42.2 degrees at no load, 100 pF, fast) and the 0 pF overshoot grew
by about 5 mV. vset is the fast stage's other input, and we have not analysed why stiffening it
costs margin. 2 pF
left 43.9 degrees. XCL is now 1 pF, and the nulling device of the fast stage went from 7 to 6 times
its diode (W 24), which brings the fast loop's worst no-load margin to 46.5 degrees. vout now
rises without overshoot at all twelve start-up points (at most 1.0134 V at code 31 and 0.956 V
at code 16). Those figures come from runs of the extracted netlist with the two devices edited,
and the clean-clone CI run of 2026-12-25 on the drawn change gives 1.0134 V and 46.5 degrees.

A run of the start-up bench with vset and the pass gate saved (slow corner, 0 pF, code 16, the
datasheet's run of 2026-12-25) shows what is left. The hold releases at 6.7 us, with 0.77 V of supply. vset is
pulled to vss and stays there until about 17 us, then climbs at the OTA's slew rate while vout
rests near 0.25 V. From 28 to 32 us, as vout passes 0.3 to 0.6 V, the pass gate swings between
0.49 and 1.17 V, and the rail is within 2 mV of 0.950 V from 51 us after the ramp began. The peak and the
final value meet their rows, but the start-up time is long and the ringing is open.

## A windup release met the restart row on the schematic, and browned out the rail

With the adaptive sink and the halved pass device, the restart on the extracted core still peaks
at 1.119 to 1.292 V (worst at the fast corner, 100 pF, code 31). Two mechanisms share the peak.
In the 0.9 V dip the OTA winds first down, and on the return XM6 carries vset up with the cell
until first unwinds about 1.3 us later. In the 1.1 V dip the undershoot spike path misfires,
because its detector's source follows vdd at once while its gate lags through the 0.22 us bias
RC, so the returning cell looks like an undershoot and the mirror pulls the pass gate down with
1 to 13 uA just when it must rise.

We built both fixes on the schematic. The undershoot path took its offset from a copy of the
detector whose capacitor sits on vss, so the supply's share cancels, enabled only once vset is
above about 0.5 V (start-up relies on that misfire to pre-charge vout). The OTA got a windup
release. A flag says vset is within 25 mV of vdd, a second flag says the cell is rising (an lvt
detector whose gate lags by 0.5 us), and when both are up a switch drives first to vdd and a latch
holds the flag until the rise ends. A follower from vcas holds first above the level where XM2C
leaves triode while wound. These runs are schematic, fast corner, 0 pF, code 31, deep and shallow
dip, unless the row says otherwise:

| Attempt | Restart peak |
|---|---|
| none | 1.287 V, 1.068 V |
| sink body on vout | 1.287 V, 1.063 V |
| undershoot mirror removed (diagnosis) | 1.287 V, 1.029 V |
| and vset held at 1.007 V by an ideal source (diagnosis) | 1.042 V, 1.029 V |
| release pulling cas1, long detector diode at 0.21 uA | 1.224 V, 1.030 V (flag 0.6 us late) |
| release switch into first with a latch | 1.141 V |
| short reference at 0.5 uA | 1.142 V (trips at 65 mV of lag) |
| weak-inversion reference units, 1.5 times offset | 1.100 V |
| four switch units, 0.5 us detector | 1.030 to 1.051 V over the twelve points |
| sixteen switch units | 1.049 V at 100 pF (Cc kicks vset up by 0.14 V) |
| and a floor on first | 1.013 V, 1.030 V at 100 pF |
| and XM7 switched off during the lift | 1.082 V |
| floor gated by the wound flag | start-up at slow peaks at 1.085 V |
| and the supply-share cancellation, enabled from vset | 1.013 V, 1.030 V at 100 pF; worst of the twelve points 1.0304 V |

Quiescent current rose by 2.1 uA, and the loop, load-step, start-up and OTA supply-coupling
figures that were run held their rows. We did not keep it. After the deep return vout sags to
0.711 V (fast, 100 pF, code 31), well below its 0.886 V in the dip itself, and is back above
0.94 V only 4.8 us after the cell has returned, because XM7 drains vset while XM6 is held off.
That is a brown-out of the rail that the row does not judge, and the release is a new function
of the OTA that has had no review of its own, no layout and no extracted run. The restart row
stays open with the figure of the drawn core.

## Slow-loop resonance near 1 to 2 MHz

At the fast corner with 100 pF and 50 uA the slow loop crosses over at 88.8 kHz, then rises through
0 dB again and falls through it a second time at 2.24 MHz (signoff sim loop_slow, schematic, run of
2026-12-25). We split that loop with an AC source in series at the OTA output, in a private copy of
the loop_slow deck at the same point and on the same schematic netlist. The fast loop's closed
transfer from vset to vout does not peak (at most -0.06 dB, and -3 dB at 1.78 MHz), while the OTA's
transfer from fb to its output rises from -2.0 dB at 600 kHz to +19.5 dB at 1.78 MHz, with first
and cas2 peaking at the same frequency. The OTA alone in the setting of bench/ota_supply.spice
(fast corner, 27 fF on vset as in the regulator, schematic) peaks at +5.2 dB at 1.41 MHz with a
1 uA bias and at +6.2 dB at 1.88 MHz with 1.5 uA. The regulator's nbias (0.616 V) matches about
1.4 uA in that bench's diode, so the frequency is that of the inner loop through Cc, but the height
is not the OTA's own. In the regulator nbias carries the signal at -9.5 dB of vset near 1.3 MHz,
because the overshoot detector of nr_fast couples vout through its 1.6 pF into its 28 kOhm resistor
to nbias. With only that resistor returned to a buffered, low-passed copy of nbias, nbias falls to
-65 dB of vset and the loop's peak at 1.78 MHz falls from +8.7 dB to -5.4 dB, so no second 0 dB
region is left (series-source ratio, same corner and netlist, diagnostic run of 2026-12-25). No
change to nr_fast has been made or run with the other benches.

## Start-up: the cascode bias came up last

The start-up bench with the OTA's nodes saved (slow corner, 0 pF, code 16, schematic) shows why
vset waited at vss after the hold released. pbias carries about 3 pF of cascode gates, mostly
towards vdd, so it rises with the supply, and only XM8's 0.21 uA pulls it down to its level once
nbias exists. That took until about 17 us. Until then vcas sat near 0.04 V, both input cascodes
were off, first stayed at vdd and XM7 pulled vset to vss. The fast stage's pair, whose inputs were
then both low, left the pass gate alone.

We tried three ways to have the cascode bias ready before the OTA is released, and kept a fourth.
They are schematic runs of the start-up bench at the twelve points, with the under-voltage freeze
described below.

| Attempt | Start-up peak | Start-up time |
|---|---|---|
| pbias pulled to vss while the bias holds | 1.013 V | 38.1 to 41.5 us at slow |
| 0.5 uA more on pbias during the start-up window | 1.059 V at typical, 0 pF, code 16 | 29.7 us at worst |
| 3.2 pF from pbias to vss, always | 1.035 V | 32.1 us at slow |
| 3.2 pF from pbias to vss during the start-up window only, keeper at 1 uA | 1.013 V | 25.7 us at worst |

The pull-down during the hold is too early, because the slow corner's hold releases at 0.59 V,
below pbias's own 0.67 V of Vsg, so pbias still had to come down afterwards. The extra current
worked, but it lifted vcas and, through XM1C, cas1. When the kick ended vcas came back down and
left cas1 high on XCD's 20 pF. XM1C was then off, and with fb below vref nothing discharged cas1,
so the OTA could not see fb pass vref for about 3 us and vset overshot to 1.1 V. A capacitor from
pbias to vss makes pbias lag a rising supply, which turns XM9 on with the ramp, and the OTA was
ready at release. Left on for good, it also held pbias up on a falling cell, starved the cascodes in
the shallow dip and took the restart to 1.055 V (fast, code 31), so it is now switched in by the
start-up window alone (XCPS, gate on start).

## The under-voltage freeze

The restart failed because first wound down while the cell was below the output, so XM6 carried
vset up with the returning cell. While the cell is below 1.125 V (nr_bias's detector) run is low:
XMH pins first to vdd and XM7S opens XM7. first can no longer wind, and vset keeps its charge. At
W 1 L 4 XMH left first 0.13 V under a 0.9 V cell, and XM6 then drained vset backwards into the cell,
so XMH is now W 4 L 1. In the deep dip vset still follows the cell down (XM6 and the park switch
conduct backwards once vset is above the cell), which is harmless: on the return vout rises to vset
and stops there, and the OTA, released about 1.3 us after the cell passes the threshold, lifts vset
from that level. The rail never falls below its level in the dip, which the restart_floor row
checks, and never overshoots. The release costs a short sag, because first must come down from vdd
before XM6 conducts again.

## Start-up at the slow, cold top of the supply: pbias's lag lifted vset

`make crossings` on commit ec7c09d ran the start-up bench at ss, 0 C and 1.5 V (R and C high) with
code 31 and 100 pF at the deck's maximum time step of 20 ns, and read 1.054 V into the 100 uA sink.
That step had not converged there. These notes once read the peak's moving between 1.054 and
1.109 V with the set of saved vectors as a sign that the trajectory ran close to the limit; that
reading was wrong, since the peak depended on the time step, and the four attempts that were tried
against it were judged at 20 ns, so their figures do not show what they did:

| Attempt, judged at 20 ns | Peak | Other rows |
|---|---|---|
| pull_on's capacitor from 50 fF to 0.13 pF (w 8 l 8) | 1.052 V | start-up time at slow up by about 1 us |
| pull_on's capacitor to 0.29 pF (w 12 l 12) | 1.051 V | start-up time at slow 33.7 us, over 30 us |
| XM7 reconnected only once a third-size replica of XM6 sees first arrive, latched until the next hold | 1.076 V | at slow the OTA lost its pull-down: with vset above target XM6 stays off, the latch never sets, and code 16 ended at 0.975 V |
| keeper tail doubled | 1.30 V in the probed deck | at slow, code 31 and 0 pF, the 500 uA start-up peaked at 1.065 V |

At a 2.5 ns step (`signoff sim bench/crossings.toml startup --corner slow_cold_top` with 100 pF,
before the change below) the crossing peaks as follows, against 1.05 V:

| Sink | Code 16 | Code 31 |
|---|---|---|
| 50 uA | 1.011 V | 1.038 V |
| 100 uA | 1.063 V | 1.166 V |
| 150 uA | 1.041 V | 1.145 V |
| 250 uA | 1.001 V | 1.045 V |

A probed run of the case at code 31 with 100 uA shows the cause. The cell passes 1.125 V at 7.5 us
and ramps on to 1.5 V at 10 us. Until run rises, at 9.2 us, the start-up window keeps XCP on
pbias, so its charging current, about 3.2 pF times 0.15 V/us, runs through XM9, and XM10 copies
it into XM11. vcas rose to 0.95 V against its working 0.78 V, cas2 followed it from 0.03 to 0.56 V,
since XM2C conducts from first, which is pinned to vdd, and through Cc cas2 carried vset from 0.54
to 1.10 V while the rail, into the sink, still rang below 0.7 V. Once run rose the rail followed
vset to its peak, and at code 31 the OTA then met fb far from vref at the hand-over and overshot.
At 1.15 V the ramp is over before the window closes, so the three corners did not show it.

Diagnostic runs of the extracted netlist with devices inserted, at 2.5 ns, with code 16 and 31,
100 pF and the 100 uA sink. These ran without the kit's hsa compatibility setting that signoff
gives ngspice, so they show the direction of each change, not its figure; the unchanged netlist
read 1.051 and 1.121 V in them.

| Attempt | Code 16 | Code 31 |
|---|---|---|
| an ideal clamp that sinks current from cas2 above 0.42 V | 0.977 V | 1.043 V |
| the same above 0.34 V, 33 mV over cas2's working level | 0.951 V | 1.017 V |
| first held 0.5 V below vdd during the hold rather than at vdd, ideal | 1.111 V | 1.184 V |
| 20 pF switched onto vset until pull_on rises | 1.279 V | 1.338 V |
| XCP's bottom plate on a 0.21 uA sink from nbias, to cap its current | 1.340 V | 1.333 V |
| XCP cut to 0.03 pF | 1.175 V | 1.125 V |
| XCP cut off once XM9 carries half of its working current | 0.951 V | 1.011 V |

The last was built and drawn: XCPL, in series with XCPS, opened when pbias_ok rose, and pbias_ok
compared a copy of XM9 with 0.1 uA from nbias, half of XM8's current. DRC and LVS were clean. At
the crossing, `signoff sim bench/crossings.toml startup` at 2.5 ns gave every one of the eight
points its final output as its peak (0.950 and 1.0133 V), with start-up in 23.5 to 25.9 us. At
the slow corner, though, the clean-clone CI run on that commit (9238fce, start-up deck at 10 ns)
had code 31, 100 pF and the 100 uA sink fall into the fast loop's limit cycle at low vout (see
the nr_fast notes): 1.134 V and 45.3 us against 1.05 V and 30 us, where the netlist without the
change reads 1.016 V and 26.6 us at the same step and point, and the row for the least Vds - Vdsat
at 1.14 V read -30.2 mV against at least 50 mV. With the change, code 16 at the same
point fell into it at 20 ns and not at 10 or 5 ns (0.966 and 0.962 V), and code 31 at 5 ns did
not (1.0133 V, 29.2 us). So the change left those start-ups on the edge of the limit cycle, where
the step decides which way they go, and the deck would need a 5 ns step at the three corners for
its rows to be read. The change was left out. It is the first attempt judged at a converged step.

A second series of diagnostic decks, again with devices inserted into the extracted netlist of
309807b, ran with signoff's own spiceinit, so their figures match `signoff sim`. The unchanged
netlist read 1.054 V at 1.5 V and 1.016 V at 1.15 V, code 31 and 20 ns, as the signoff runs do.
All had 100 pF and the 100 uA sink, at ss and 0 C.

| Change | 1.5 V, code 16, 2.5 ns | 1.5 V, code 31, 2.5 ns | 1.15 V, code 31 |
|---|---|---|---|
| XM10 on its own diode and sink | stopped before the end | stopped before the end | 1.134 V at 20 and 5 ns, 1.013 V at 10 ns |
| the same with 0.5 pF from the diode's gate to vss | 0.953 V | 1.0133 V | 1.0133 V at 20, 10 and 5 ns |
| vset parked at vref while start is high | 1.234 V | 1.357 V | 1.017 V at 20 ns |
| vset held within an lvt Vgs of vout until pull_on (in nr_fast) | 0.972 V at 20 ns | 1.017 V at 20 ns | 1.087 V at 20 ns |

Without the capacitor vcas came up late at 1.15 V, from 0.33 V at 10 us to 0.79 V at 13 us, cas2
lifted vset through Cc in the same way, and the rail fell into the fast loop's limit cycle. With
0.5 pF the diode's gate lags the ramp, so XM9V conducts with the cell, and its charging current is
at most about a third of XM8V's 0.21 uA. The park switch (W 2 L 0.5) let vset rise from 0.56 to
0.86 V before start fell (1.5 V, code 31, 20 ns).

The second was built and drawn, and is the second attempt judged at a converged step: XM10 now
mirrors XM9V, which has its own 0.21 uA (XM8V with the cascode XM8CV) and XCV, 0.5 pF to vss. XCP
still brings pbias and the PMOS cascodes up on the ramp. It adds 0.21 uA and four devices. DRC and
LVS are clean, and nr_ota is 244.4 by 288.2 um, 5.5 um narrower than before, since the cascode-bias
devices are now drawn as two plain chains, XM9 alone and XM9V with XM10 on a shared vdd strip,
without the end dummies of the old island. `make crossings` on commit 34d8cc6 reads, for the row
startup_peak_converged (2.5 ns):

| Sink | Code 16 | Code 31 |
|---|---|---|
| 50 uA | 0.955 V | 1.0133 V |
| 100 uA | 0.952 V | 1.0133 V |
| 150 uA | 0.953 V | 1.0133 V |
| 250 uA | 0.957 V | 1.0133 V |

In the clean-clone CI run on commit de795a3 every start-up peak at the three corners is at most
the code-31 final output, 1.0133 V, against up to 1.029 V before, and the start-up time at the
slow corner is at most 29.44 us (100 pF, code 31, 500 uA sink) against 29.1 us before, 0.56 us
inside the limit, since the rail now reaches its final output from below. The change costs margin
elsewhere, each row still met: the restart peak at the fast corner rose from 1.038 to 1.044 V
(100 pF, code 31), the fast loop's least phase margin from 53.9 to 50.5 deg (fast, 50 uA, 100 pF)
and with no load from 53.5 to 51.2 deg, the slow loop's from 69.7 to 66.3 deg, the OTA's supply
coupling from -58.0 to -57.3 dB (fast), and the quiescent current from 33.6 to 33.8 uA, a change
under a tenth of the stretch row's figure. At the fast, hot, 1.15 V crossing the fast loop's margin
went from 50.8 to 47.9 deg (no load, 100 pF; `signoff sim bench/crossings.toml loop_fast` on
3edec9e and 34d8cc6), and on the schematic from 50.8 to 48.5 deg, so the loss is in the circuit,
not the drawing. Two schematic diagnostics of it were run and neither was built: XM8CV at W 0.42
read 49.0 deg, and XM8V without a cascode 47.9 deg. The cause of the loss is not isolated.

The start-up deck's own step stays at 20 ns. On this netlist the highest start-up peak at every
corner is the code-31 final output, which the rail reaches from below, and halving the step to 10 ns
(`signoff sim signoff/north_rail.toml startup --at tmax=10n` on commit 34d8cc6) moved each corner's
largest overshoot by under 0.1 mV: typical, 0 pF, code 16, 500 uA sink, 0.98973 to 0.98966 V (code
31 with the 100 and 500 uA sinks stays at 1.0133 V); slow, 100 pF, code 31, 500 uA sink, 1.01332 V
at 20 and at 10 ns (start-up 29.44 us at both); fast, 100 pF, code 16, 500 uA sink, 0.95474 to
0.95468 V. The 20 ns figures of the typical and fast corners come from `signoff sim
signoff/north_rail.toml startup` runs on the same commit, that of the slow corner from the
clean-clone CI run.