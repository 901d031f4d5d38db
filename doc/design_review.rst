Design review
=============

The plan was read before any design work by reviewers who had no part in it. They worked concrete
cases through it (headroom, range, stability and start-up at the worst corner) and reported only
faults that they could show. A second read of the plan added SR-1. The table keeps each finding,
what was done about it, and the bench or run that covers it. Bench names are those of
``signoff/north_rail.toml``.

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
       external load.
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
     - nr_fast has its own vsense pin, tied to vout at the top level only. The margin is read at
       the highest-frequency falling crossing by ``northrail.loopgain``.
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
     - See the fast stage's entry in ``doc/failures/nr_fast.md``.
     - ``loop_fast`` at 50 uA and 100 pF
