# nr_divider: design failures

## The tree put a pole near 100 kHz on the string

In an AC run from vout to fb at code 16, the first divider fell 3 dB at 97 kHz and lagged 54
degrees at 130 kHz, the slow loop's planned crossover. The resistance of the tree was
as planned (13 kOhm a level at the slow corner). The cause is its capacitance: every mux of a
binary tree has one switch on, so 31 NMOS channels of W 50 L 1 (about 0.43 pF each, 13 pF in all)
hang on the taps, and the string sees them through about 110 kOhm. Smaller switches would miss
the 20 kOhm a level, and a decoded tree with one path on would still leave the five path
switches (about 2 pF).

Two MIM capacitors of 75 by 75 um (11 pF each) from vout to taps 8 and 24 made a compensated
divider. At 130 kHz the lag is 1 to 4 degrees at codes 0, 16 and 31 and every
corner. At 1 MHz it is 10 degrees typical and 29 degrees slow, where the tree's own resistance
meets its channel capacitance behind the taps. The capacitors load vout with about 9 pF at
100 kHz and 6.5 pF at 5 MHz through the string, and take 11,250 um2 of MIM area.

## Tree resistance read at a fixed 0.95 V output

With vout held at 0.95 V for every code, code 0 puts its tap at 0.64 V instead of 0.6 V, and
the tree reads 194 kOhm at the slow corner (56 kOhm near 0.6 V). In the regulator fb sits at
0.6 V for every code, so the committed bench drives each code from its nominal output (0.886 V,
0.95 V and 1.014 V) and reads the resistance with the selected tap near 0.6 V.

## The tree coupled supply ripple into fb

In the closed regulator the supply rejection at 1 kHz was only 38 to 41 dB at every corner, while fb
barely moved. The divider tap itself moved, by -74 dB against vout's -39 dB. In a binary tree every
mux holds one switch on, so 31 NMOS gates sit at vdd, and their channel capacitance (about 13 pF)
injects supply ripple into taps seen through about 110 kOhm. The slow loop holds fb still and moves
vout instead. Five times smaller switches raised the figure to 54 dB, which confirmed the cause.

The divider now selects its tap one-hot. A static decoder (two and three bit predecoders, then a
two-input AND for each code) drives 32 NMOS lvt switches of W 20 L 1 from the taps to fb, and only
the selected switch has its gate at vdd. The path holds one switch, so it reads about 30 kOhm at the
slow corner. The PMOS halves are gone, since their off gates at vdd would couple ripple too. With
the channel capacitance off the taps the pole near 100 kHz is gone as well, and so are the
feed-forward capacitors. Supply rejection at 1 kHz is now 69 to 79 dB over the corners.

## The drawn divider hid the tap-plan fault

With the divider drawn, the regulator benches simulate its extraction, whose taps come from the
layout script's walk of the string. The planted fault that moves every tap one unit in the
netlist generator then reached no simulated row. LVS did not catch it either, because netgen
merges the series units and signoff does not compare resistor bodies, so a tap one unit off still
matches (checked with `signoff extract` on the patched netlist). The fault stays in the
regulator's configuration as a listed miss with a 'tool:' reason. A unit test now compares the
netlist's taps with the tap plan, and it fails on the patched generator. A second planted fault
moves the taps in the layout script, and the divider's ratio row on the extracted cell catches it
at about 4,450 ppm (limit 1,000).

The model bench found the mid-code tap switch by its instance name, which the extraction does not
keep. It now finds the switch by its nets (gate select16, channel to fb).
