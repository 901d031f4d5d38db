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
at worst and the other crossings -58.7 dB or better. The cause has not been analysed yet. The
low supply with fast devices leaves the least Vds on the cascoded load, which is the first place
we would look. The case is listed in `signoff/pending`.
