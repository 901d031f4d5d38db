Design review
=============

The plan was read before any design work by reviewers who had no part in it. They worked concrete
cases through it (headroom, range, stability and start-up at the worst corner) and reported only
faults that they could show. A second read of the plan added SR-1. Three more cases came
out of the first simulations of the whole regulator (RUN-1 to RUN-3). The table keeps each finding,
what was done about it, and the bench or run that covers it. Bench names are those of
``signoff/north_rail.toml``. Where a fix did not close the case, the row says so and the figure
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - ss, 0 C, 1.14 V, 500 uA. A pass device driven from a five-transistor stage sees only
       about 0.7 V of Vsg, carries 1 to 10 uA, and dropout grows to 0.3 to 0.44 V.
     - Serious
     - nr_fast is a current-mirror OTA whose NMOS pull-down takes the gate to about 0.15 V. The
       pass device is sized for 500 uA at Vsg 0.85 V and Vsd 0.19 V at the slow corner.
     - ``pass_dc`` (row ``pass_gate_floor``), ``headroom`` (row ``slow_corner_headroom``),
       ``dropout``
   * - DR-2
     - ss, 0 C, 1.15 V. A pfet_01v8 diode needs 0.8 to 0.9 V, so mirrors and the beta multiplier
       run out of supply.
     - Serious
     - Every PMOS diode, mirror and source is pfet_01v8_lvt. Only the pass device is pfet_01v8.
     - ``headroom``, which prints Vds - Vdsat of every MOSFET at ss, 0 C, 1.14 V, 500 uA
   * - DR-3
     - PSR at 1 kHz. A Miller capacitor across the OTA's second stage ties vset to vdd above the
       dominant pole, which caps rejection near 40 dB.
     - Serious
     - Cc returns to a ground-referenced low-impedance node of the first stage.
     - ``ota_supply`` (row ``ota_supply_coupling``), ``psr`` at every corner and both supplies
   * - DR-4
     - Any corner, no load, 100 pF. With only the divider current in the pass device the fast
       loop has about 0 degrees of margin.
     - Serious
     - A bias-mirrored minimum load of about 8 uA on vout. The loop benches also run with no
       external load. Not closed: with 10 uA in the pass device the fast loop has about
       2 degrees at 100 pF (typical), because pfet_01v8 reaches a gm/ID of only 14 there.
       Adaptive bias of the fast stage is the expected remedy.
     - ``loop_fast`` and ``loop_slow`` at iload 0 (rows ``*_no_load``), ``quiescent``
       (row ``quiescent_ripple``), ``startup``
   * - DR-5
     - ss, 0 C, 1.15 V. Minimum-size tree switches passing 0.6 V make megohms, 30 to 64 uVrms of
       noise and a pole at the slow loop's crossover.
     - Serious
     - NMOS halves nfet_01v8_lvt at L 1 um or more and W/L 25 to 100, PMOS halves minimal.
     - ``divider_tree`` (rows ``divider_tree_code*``), ``divider_noise``, ``noise``
   * - DR-6
     - loop_fast. A probe on a pin shared by the pair's gate and Cm also cuts the compensation.
       With the slow loop closed the return ratio rises through 0 dB first.
     - Serious
     - nr_fast has its own vsense pin, tied to vout at the top level only. ``northrail.loopgain``
       passes over rising crossings and reports the worst falling one. Reading only the highest
       falling crossing, as planned, gave 126 degrees for the slow loop at 2.4 MHz, where the
       OTA's inner resonance lifts its return ratio 0.2 dB above 0 dB again, and hid the real
       crossover (69 degrees at 133 kHz, typical).
     - ``tests/test_loopgain.py``, ``loop_fast``
   * - DR-7
     - 50 to 500 uA in 100 ns. Miller compensation sized for 1 MHz gives about 78 mV of
       undershoot at 100 pF and up to 73 mV of overshoot at 0 pF when hot.
     - Serious
     - The fast loop's crossover is set from the load step, and both peaks are judged.
     - ``load_step`` at 0 and 100 pF, every corner
   * - DR-8
     - Typical, 50 to 500 uA. A fast loop with 30 dB of gain leaves 2.4 to 3 mV for the slow loop
       to remove.
     - Degrades margin
     - Fast gain of 34 dB or more at the slow corner, slow loop at 100 to 150 kHz.
     - ``load_step`` (row ``load_settling``)
   * - DR-9
     - ss, 0 C. The beta multiplier with lvt mirrors starts near 0.85 to 0.9 V of supply.
     - Degrades margin
     - The bias must start before the pass device can conduct, and the start-up switches hold
       the pass gate and vset until it does.
     - ``startup``, which prints the supply at which the bias core conducts
   * - SR-1
     - Typical, 50 uA, 100 pF. An output-branch cascode carrying the same current that sets Gm
       is too weak a current buffer for Cm, and the fast loop's margin stays near 20 to 25 degrees.
     - Serious
     - Confirmed in one AC run (31 degrees at best). Cm now returns straight to the pass gate
       through a res_high_po nulling resistor (7.2 pF, about 6 kOhm), with no cascode in the
       pull-up, which also frees the gate to reach vdd - 0.2 V at the fast corner.
     - ``loop_fast`` at every corner and load point
   * - RUN-1
     - PSR at 1 kHz, every corner. The binary trim tree holds 31 NMOS gates at vdd, whose channel
       capacitance couples supply ripple into the taps, so the slow loop moves vout (38 to
       41 dB).
     - Serious
     - One-hot tap select from a static decoder, one switch in the path. The feed-forward
       capacitors that the tree's capacitance had needed are gone.
     - ``psr`` at every corner and both supplies
   * - RUN-2
     - Start-up, 10 us ramp, 100 pF. The overshoot spike path held the gate up while vout rose at
       0.1 V/us, the slow loop wound up, and vout peaked at 1.10 to 1.23 V (typical).
     - Serious
     - The overshoot path's coupling time constant is now 45 ns, so a start-up rise stays in its
       dead zone. The fast corner at 100 pF and code 31 is still open (1.21 V), see
       ``doc/failures/nr_fast.md``.
     - ``startup`` (row ``startup_peak``)
   * - RUN-3
     - Load step at 0 pF. The fast stage slews at 9.7 uA, and the gate needs about 30 uA to move
       across Cm within the edge, so overshoot reaches 86 to 113 mV.
     - Serious
     - Capacitively coupled spike paths in both directions, each with a dead zone so that it
       adds no rest current or small-signal gain. At the fast corner the lvt overshoot mirror
       still leaks 2 to 3 uA at rest.
     - ``load_step`` at 0 and 100 pF, every corner
