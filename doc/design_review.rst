Design review
=============

The plan was read before any design work by reviewers who had no part in it. They worked concrete
cases through it (headroom, range, stability and start-up at the worst corner) and reported only
faults that they could show. A second read of the plan added SR-1. Three more cases came
out of the first simulations of the whole regulator (RUN-1 to RUN-3). The review of the first
circuit found LR-1 to LR-4, and the review of the change that answered them found CR-1 to CR-4;
CR-5 came out of the first runs of that change, and RUN-4 out of the headroom report on the
extracted core. A proposed pair of clamps against the windup of LR-1 was reviewed before it was
built (CR2-1 to CR2-5), and the runs that followed found RUN-5 and RUN-6. A review of the drawn core
found R3-1 to R3-4. The change that answered R3-1 (an adaptive sink on vout) was reviewed before it
was built (CR3-1 to CR3-6), and the pass device's new width together with it (CR4-1 and CR4-2). A
review of the finished specification found R4-1 to R4-6. The change that answered R4-2 and the
restart (an under-voltage freeze of the slow loop) was reviewed before it was built (SE-1 to SE-9),
and its runs found RUN-7 to RUN-10. The floorplan of the whole macro was read by a reviewer
before the top level was drawn (FP-1 to FP-10). The table keeps each finding,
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
       pass device is sized for 500 uA at Vsd 0.19 V at the slow corner. At 0.64 mm (R3-1) it
       needs Vsg 0.89 V there, and the gate stays 0.11 V above the floor.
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
   * - LR-1
     - Slow-loop windup. While vout can't follow (10 us ramp, or the cell below its range) the
       OTA drives vset towards vdd, and vout follows it when the cell returns: 1.214 V at
       start-up (fast, 100 pF, code 31), 1.13 to 1.36 V after a dip to 0.9 V.
     - Serious
     - The hold now also switches the OTA's output device off and parks vset at vref. The
       start-up peak is closed by RUN-6, and vout now rises without overshoot at every corner.
       The restart peaks at 1.126 to 1.323 V on the extracted core (clean-clone CI run of
       2026-12-25). Attempts that did not close
       it, none of them in the netlist: an under-voltage comparator that re-armed the hold (it
       broke the operating point), the two clamps of CR2 as proposed (1.129 V at the fast corner),
       a limit on the OTA's output current with a gain stage (1.149 V), a clamp of the pass gate
       against fb (1.135 V), and that clamp with a freeze of the OTA (1.206 to 1.258 V). The
       restart was closed later by an under-voltage freeze of the slow loop (SE-1 to SE-9).
       In the clean-clone CI run of 2026-12-25 the restart peaks at 1.035 V at worst (fast, 100 pF,
       code 31).
     - ``startup`` (row ``startup_peak``), ``restart`` (row ``restart_peak``)
   * - LR-2
     - No load, 100 pF: fast-loop margin 13.8 degrees (typical). A fixed nulling resistor can't
       span 10 to 500 uA in the pass device.
     - Serious
     - The fast stage's tail takes a limited 1/64 copy of the pass current, the nulling
       resistance is an lvt device in triode biased from an unlimited 1/128 copy, the minimum
       load is 16 uA and the OTA's Cc 20 pF. Schematic runs give 46.6 degrees or more at every
       point and corner. On the extracted core, after the change of RUN-6, the worst is 46.5
       degrees (fast, 100 pF).
     - ``loop_fast`` at iload 0 (row ``fast_loop_phase_margin_no_load``) and every locked point
   * - LR-3
     - Load step: overshoot 72.9 mV at slow, 0 pF; undershoot 68.7 mV at slow, 100 pF.
       Extraction adds capacitance on the gate and vout.
     - Serious
     - The load-dependent tail gives the stage about 2.8 uA at 50 uA and 6.5 uA at 500 uA (typical). Undershoot is
       58.5 mV or less in schematic runs. Overshoot at 0 pF reaches about 73 mV at the fast
       corner, because the overshoot mirror had to become regular Vt (CR-5). On the extracted
       core, with the capacitor plates moved off the gate, undershoot was 71.9 mV (slow, 0 pF)
       and overshoot 77.8 mV (fast, 0 pF). The change of RUN-6 took them to 73.6 and 79.7 mV.
       Not closed. The attempts are in ``doc/failures/nr_fast.md``.
     - ``load_step`` at 0 and 100 pF, every corner, on the extracted core
   * - LR-4
     - OTA supply coupling -50.5 dB at the fast corner (row -55 dB).
     - Degrades margin
     - The OTA's Cc grew to 20 pF for LR-2, which brought the row to -56.9 dB (fast).
     - ``ota_supply`` (row ``ota_supply_coupling``)
   * - CR-1
     - A hold that only pulls vset to vss loses against the OTA's output device, which the first
       stage drives fully on while vout is low: vset sat near 1 V in a hold at the fast corner.
     - Serious
     - The hold switches the OTA's output device off (XMH, gate on run).
     - ``startup``, ``restart``
   * - CR-2
     - Released from vss, vset slews past its target while vout still lags by 0.3 to 0.5 V,
       because the fast stage's NMOS pair does not conduct below about 0.5 V (1.080 V at the
       fast corner, code 31, 100 pF).
     - Serious
     - vset is parked at vref during the hold. At start-up the hold releases near 0.55 V of
       supply, where the switch can't pass 0.6 V, so the case is only partly mended.
     - ``startup`` (row ``startup_peak``)
   * - CR-3
     - A nulling resistance set as a constant over the tail current gives Gm times Rz of about
       1.4, and no constant meets both the no-load and the 500 uA, 10 pF points.
     - Serious
     - The nulling resistance follows the pass current instead, from its own unlimited replica
       (3 to 25 degrees above 150 uA with the limited copy, 47 or more with its own).
     - ``loop_fast`` at every point
   * - CR-4
     - The limiter holds the tail replica's drain near vdd, so it copies 0.27 (fast) to 0.70
       (slow) of a 1/64 share of the pass current.
     - Degrades margin
     - Kept. The load step and the loop benches run with the real replica at every corner, and
       the headroom report leaves the replica out, since it sits in triode by design.
     - ``load_step``, ``loop_fast``
   * - CR-5
     - Fast corner, no load. The lvt overshoot mirror leaks 2 to 3 uA into the gate at rest,
       more than the lighter stage sinks, and the regulator latched off (vout 0.08 V).
     - Serious
     - The overshoot mirror is regular Vt.
     - ``loop_fast`` and ``quiescent`` at the fast corner

   * - RUN-4
     - Slow corner, 0 C, 1.14 V, 500 uA. The nulling diode's sink carries 3.9 uA from the 1/128
       copy and needs 0.17 V, but nz sits 0.14 V above vss, so the sink is in triode by 31 mV
       and the nulling resistance at 500 uA comes out higher than sized.
     - Degrades margin
     - A wider sink, diode and nulling device gave 67 mV of headroom but cost 3 to 4 degrees of
       fast-loop margin. A wider sink and diode alone reached 52.7 mV at W 32, L 1 but left the
       fast loop 40.8 degrees at no load. Neither was kept. Not closed.
     - ``headroom`` (row ``slow_corner_headroom``)
   * - CR2-1
     - Fast corner, code 31, 0 pF, dip to 1.1 V. A gate clamp that trips at n Ut ln 4 above vset
       (about 57 mV at 70 C) gives nothing below about 1.062 V, and its 48-unit mirror at L 0.5
       needs 0.5 to 1 us to turn on. vout peaked at 1.082 V and the load-release overshoot stayed
       at 72.4 mV.
     - Serious
     - The clamp was rebuilt against fb and vref, so that it follows the trim code, with a PMOS
       switch in place of the mirror. It brought the restart to 1.135 V but left the overshoot at
       77.9 mV, because its trip node needs about 200 ns. Not kept.
     - ``restart`` (row ``restart_peak``), ``load_step``
   * - CR2-2
     - Fast corner, deep dip. A limit on the OTA's output current does not bound vset. On the
       return vset rose from 0.89 to 1.10 V within 1 us with the output device inside the limit,
       because Cc's return can sink only the tail current, and vout followed to 1.129 V.
     - Serious
     - Accepted. The limit was not built. Bounding vset against vout, or a re-armed hold that
       keeps the operating point solvable, are the fixes the review expects. Not closed.
     - ``restart`` (row ``restart_peak``)
   * - CR2-3
     - A threshold set by one lvt unit against the pref diode has a sigma near 16 mV at 70 C, so a
       clamp 29 mV above the rest offset would be on at rest in about 2 of 60 trim samples.
     - Degrades margin
     - Accepted. The clamp was not built in this form. The clamp that was built compared fb with
       vref through W 8, L 2 lvt devices, and it was not kept either.
     - ``trim`` over its mismatch samples, had the clamp been kept
   * - CR2-4
     - Typical, 100 pF, code 31. The gate clamp acts during start-up while vset swings between
       0.35 and 1.27 V from 20.6 to 37 us.
     - Minor
     - The swing is RUN-6.
     - ``startup`` (row ``startup_peak``)
   * - CR2-5
     - Slow corner. A pfet_01v8 diode at the clamp's mirror needs about 0.8 V, so the vout-side
       device of the comparator has no Vds left at 1.15 V.
     - Minor
     - The rebuilt clamp used lvt devices and no diode. Not kept.
     - ``restart`` at the slow corner
   * - RUN-5
     - Restart, fast corner, 0 pF, code 31, with vset held by an ideal source for diagnosis. In
       the dip the fast stage pulls the pass gate down to 0.37 V. On the 2 us return vout follows
       vdd until the stage has lifted the gate again with a few uA, and peaks at 1.174 V. The
       undershoot mirror also turns on during the return (its gate at 0.54 V), because its
       detector's bias follows vdd about 0.22 us later than its source.
     - Serious
     - A lockout of the undershoot path on a rising supply did not act in its run, because the
       falling edge had left its sense node below ground. Closed later: the path's offset now
       mirrors a replica detector whose capacitor sits on vss, so a rising cell raises both alike
       (nr_fast notes).
     - ``restart`` (row ``restart_peak``)
   * - RUN-6
     - Start-up, typical, 100 pF, code 31. The hold releases at 0.71 V of supply before the OTA
       can drive vset, and vset starts from vss. Once vout passes about 0.6 V the slow loop swings
       between 0.45 and 1.27 V for 14 us, because Cc's return floats in the large swing and leaves
       vset with a few hundred fF. vout peaks at 1.085 V.
     - Serious
     - XCL, 1 pF from vset to vss in nr_ota, with the fast stage's nulling device cut from W 28
       to W 24 to win back the fast loop's no-load margin. vout rises without overshoot at every
       corner. 5 pF also worked but left the fast loop 42.2 degrees.
     - ``startup`` (row ``startup_peak``), ``loop_fast``

   * - R3-1
     - Load step at 0 pF on the extracted core: undershoot 73.6 mV (slow), a dip 11 to 15 ns into
       the rising edge, and overshoot 79.7 mV (fast) at the end of the falling edge. The gate must
       move at n Ut (dI/dt) / I, about 5 mV/ns at 66 uA, and the class-A stage gives it about
       1 uA more than at rest into about 2.4 pF (charge budget in ``doc/failures/nr_fast.md``).
     - Serious
     - The 16 uA minimum load moved into nr_fast as a sink whose gate is held by a 2 us RC at a
       replica's level, so it falls in a dip and grows exponentially in an overshoot, and the pass
       device was halved to 0.64 mm, which halves the gate charge an edge asks for. Cm is 5 pF.
       In the clean-clone CI run of 2026-12-25 the undershoot is 61.8 mV at worst (slow, 100 pF)
       and the overshoot 55.5 mV (fast, 0 pF).
     - ``load_step`` at 0 and 100 pF, every corner, on the extracted core
   * - R3-2
     - Restart: 1.323 V (fast, 0 pF, code 31). In the 0.9 V dip vset sits at the cell and the
       gate at 0.365 V, and on the 2 us return vset rides up with the cell.
     - Serious
     - A windup release in the OTA with a supply-cancelled undershoot path met the row on the
       schematic (1.030 V) but left vout at 0.711 V for several us after the deep return, and was
       not kept. Closed later by the under-voltage freeze of the slow loop and a replica detector
       for the undershoot path (SE-1 to SE-9, the nr_ota and nr_fast notes).
     - ``restart`` (row ``restart_peak``)
   * - R3-3
     - Headroom -30.9 mV: the nulling diode's sink is in triode at 500 uA, slow, 0 C, 1.14 V.
     - Degrades margin
     - The nulling diode is four units, which lifts nz so that the sink stays saturated, and the
       nulling device is four times wider to keep its resistance (CR4-1). 65.9 mV on the extracted
       core in the clean-clone CI run of 2026-12-25.
     - ``headroom`` (row ``slow_corner_headroom``)
   * - R3-4
     - CI's long pole: ``dropout`` at the slow corner ran over 6 minutes (300 DC points in 2 mV
       steps), and CI took 36 minutes on a 2-core machine.
     - Degrades margin
     - A 20 mV sweep finds the knee and a 2 mV sweep across it gives the figure (43.09 mV, as
       before). The bench now takes about 100 s at the slow corner with the extraction, and
       ``.ci/run`` on a clean clone took 8.6 minutes on an 8-core machine.
     - ``dropout``, CI time on the machine it runs on
   * - CR3-1
     - Restart, fast, 0 pF, code 31, with the sink: 1.291 V. With vset also held at its operating
       point by an ideal source, still 1.128 V (0.9 V dip). The gate is pulled to 0.04 V in the dip
       and reaches only 1.06 V by the end of the 2 us return, so vout follows the cell; the sink
       takes 85 to 127 uA then.
     - Serious
     - Accepted. The sink does not touch the gate lag or the windup. The attempts that followed
       are under R3-2.
     - ``restart`` (row ``restart_peak``)
   * - CR3-2
     - A standing current in the undershoot path's mirror (no dead zone): at slow, no load, it
       feeds 3.95 uA into the gate, more than the stage can sink, and vout sits at 1.104 V (1.281 V
       and 47 uA at typical). Mismatch alone would put about 3 uA into the gate.
     - Serious
     - Not built. The spike paths keep their dead zones.
     - ``quiescent``, ``loop_fast`` at no load, ``trim`` samples
   * - CR3-3
     - A quasi-floating pull-down on the OTA's output coupled from node first: OTA supply coupling
       -33.7 dB at the fast corner (row -55 dB), because first follows vdd.
     - Serious
     - Not built.
     - ``ota_supply`` (row ``ota_supply_coupling``)
   * - CR3-4
     - Quiescent current with the sink as first proposed: 34.85 uA at typical, because the sink
       ran 18.9 times its replica at 0.95 V of Vsd against the replica's 0.3 to 0.55 V.
     - Degrades margin
     - An NMOS diode under the sink brings the two Vsd close, and at L 1 the ratio stays within
       4 % over the corners. 31.3 uA at typical on the extracted core.
     - ``quiescent``
   * - CR3-5
     - The sink as first sized gives 0.25 to 0.39 mS, and its gate capacitance lets the RC node
       follow a quarter of a fast swing: 67.9 mV of undershoot (slow, 0 pF).
     - Degrades margin
     - The sink's body is on vdd, so its gate-to-body capacitance no longer couples vout into the
       RC node, and the filter has 4 pF. The halved pass device gives the rest (R3-1).
     - ``load_step`` at 0 pF
   * - CR3-6
     - Slow loop, typical, 50 uA, 100 pF, with the OTA change of CR3-3: the second 0 dB region
       moves to 1.68 to 1.88 MHz and the worst margin falls from 79.2 to 62.1 degrees.
     - Minor
     - The OTA change was not built.
     - ``loop_slow``
   * - CR4-1
     - Fast loop, slow corner, 50 uA, 10 pF, with the nulling diode widened to four units and the
       nulling device only doubled: 42.4 degrees on the schematic and 35.9 degrees extracted,
       crossing at 14 to 17 MHz, because Gm times the nulling resistance rose above 1 there (the
       resistance follows the ratio of nulling device to diode, which had halved). 35.1 degrees at
       5 pF and 80 uA off the locked grid.
     - Serious
     - The nulling device is four times wider, which restores the ratio of 6: 72.6 degrees at 50 uA
       and 10 pF and 70.6 degrees at 80 uA and 5 pF (slow, extracted), 55.9 degrees at no load
       and 100 pF (fast).
     - ``loop_fast`` at every locked point
   * - CR4-2
     - Texts left behind by the change: the architecture's 1.2 to 2 mm and Vsg 0.85 V, the nulling
       comment's resistances, and the pass device's 0.11 V, which holds at 1.15 V (0.098 V at
       1.14 V in the regulator).
     - Minor
     - The netlist comments, DR-1 and the README were brought up to date. The architecture document
       lies outside the project and keeps its first-cut figures.
     - ``pass_dc``, ``headroom``
   * - R4-1
     - signoff's table says "on the schematic" for every regulator row, because nr_bias and
       nr_divider have no layout, and there is no macro, LEF or area.
     - Serious
     - Closed for the leaves. nr_bias and nr_divider are drawn, DRC and LVS clean in
       ``signoff/core.toml`` with one block row each, and ``signoff/north_rail.toml`` simulates all
       five leaves from their extraction. In the clean-clone CI run on commit c0e9b96 no row of its
       table is on the schematic, and all 32 are met. The macro, its LEF and its area are not
       built yet; the
       floorplan review (FP-1 to FP-10) sets their plan, and the macro stands in
       ``signoff/pending``.
     - every regulator row on extracted leaves; the macro's own configuration once drawn
   * - R4-2
     - Start-up, slow, code 16, 0 pF: vset waits near vss until about 17 us while vout rests near
       0.26 V, the pass gate then swings between 0.40 and 1.15 V in bursts while vout passes 0.3 to
       0.9 V, and the rail is within 2 mV only 55.4 us after the ramp began.
     - Serious
     - Causes, from runs with the OTA's nodes saved: the OTA's cascode bias (pbias, about 3 pF
       towards vdd, pulled down by 0.21 uA) settled about 8 us after the bias started, and until
       then both input cascodes were off and XM7 pulled vset to vss; the fast stage's NMOS pair
       conducts only from about 0.55 V at ss and 0 C, so with vset low nothing drove the gate;
       and the two spike paths fire in turn while the main loop has little gain at low vout, which
       a run that released the pass gate at the full cell with vout at 0 repeated (gate between
       0.6 and 1.2 V, the undershoot mirror pulsing). Fix: the OTA stays frozen until the cell
       passes 1.125 V, the pass gate follows vset from vref from the moment the bias runs, a
       keeper lifts vset meanwhile, and pbias lags the ramp through XCP during the start-up
       window. New row ``startup_time``. In the clean-clone CI run of 2026-12-25 the rail is within
       2 mV 12.0 to 26.7 us after the ramp starts (worst slow, 0 pF, code 31) and peaks at 1.016 V.
     - ``startup`` (rows ``startup_time``, ``startup_peak``, ``startup_final``)
   * - R4-3
     - OTA supply coupling -47.4 dB at the fast, 70 C, 1.15 V crossing (row -55 dB).
     - Degrades margin
     - XM6 W 120 L 6 and XCX 1.75 times larger, as the nr_ota notes proposed, run with start-up,
       restart and loops, nr_ota redrawn. ``make crossings`` of 2026-12-25 on the redrawn OTA gives
       -57.3 dB at worst (fast, 70 C, 1.5 V, passives high) and -71.4 dB at the crossing that
       missed before.
     - ``ota_supply`` (row ``ota_supply_coupling``), ``make crossings``
   * - R4-4
     - The slow loop's printed ugf_hz is its second crossing (2.04 MHz at fast, 100 pF, 50 uA,
       against a crossover of 84 kHz), and its least gain margin (8.1 dB) is shown nowhere.
     - Misleading figure
     - ``northrail.loopgain`` prints the first crossover (ugf_hz) with its margin (pm_first_deg),
       the last crossover, the number of falling crossings and the least gain margin over every
       -180 degree point (gm_db, gm_hz), beside the worst margin that the rows judge. The
       resonance takes its frequency from the OTA's inner loop through Cc and its height from
       vout coupling into nbias through the overshoot detector's bias resistor (nr_ota notes).
       In the clean-clone CI run of 2026-12-25 the least gain margins are 7.2 dB (slow loop, fast,
       100 pF, 500 uA) and 10.2 dB (fast loop), and at the fast corner with 100 pF the slow loop
       now crosses 0 dB once.
     - ``tests/test_loopgain.py``, ``loop_slow``, ``loop_fast``, the datasheet's loop plots
   * - R4-5
     - The planted-fault patches sit in ``tests/faults/``.
     - Minor
     - Moved to ``tests/cases/`` with the other test inputs that the project writes.
     - every ``[[fault]]`` entry
   * - R4-6
     - ``make`` on a fresh clone stops on every row: the default target does not draw the layout
       that the configuration lists.
     - Serious for a new user
     - The default target draws the core first, and the README opens with the two commands.
       ``make`` on a fresh clone with an empty HOME on 2026-12-25 built the environment, drew the
       core and ran the nine benches at typical to signoff's table (exit 0).
     - ``make`` on a fresh clone
   * - SE-1
     - The proposal parked vset at vref for the release; the review expected the fast stage to stay
       off until vset passed about 0.65 V at ss and 0 C and the start-up to take 36 us.
     - Serious
     - The slow corner's start-up with the OTA's nodes saved showed the fast stage following vset
       at 0.55 V (vout 0.548 V) and the stall coming from the cascode bias instead (R4-2). The
       keeper now carries vset up from vref while the OTA is frozen, and XCP readies the cascode
       bias, so the OTA is released close to its target.
     - ``startup`` (row ``startup_time``) at every corner
   * - SE-2
     - Code 31, slow, 500 uA: the gate reaches its floor below about 1.077 V, so a threshold of
       1.067 V left a band in which the OTA winds up with the detector idle.
     - Serious
     - The threshold is 1.125 V (8/15 of vdd against vref), above every dropout inside the range and
       25 mV below it. The 1.1 V dip now trips the detector at every corner.
     - ``restart`` at every point, and a DC sweep of the schematic (1.118 to 1.123 V at the three
       corners, run of 2026-12-25)
   * - SE-3
     - In the 0.9 V dip vset sits above the cell, and XM6, the park switch and the keeper's output
       device conduct backwards, so vset is not frozen there.
     - Serious
     - Accepted, since it does no harm: vset follows the cell down, vout rises with the returning
       cell only as far as vset, and the OTA lifts vset once released. The rail never falls below
       its level in the dip, which a new row checks, and never overshoots.
     - ``restart`` (rows ``restart_peak``, ``restart_floor``)
   * - SE-4
     - A 20 nA keeper cannot hold vset against the leakage at ff and 70 C (about 10 nA).
     - Degrades margin
     - The keeper runs at 1 uA, switched on only while the OTA is frozen, so it costs no quiescent
       current.
     - ``dropout`` (row ``held_regulation``)
   * - SE-5
     - The DC dropout sweep passes the threshold, so below it the keeper, not the OTA, holds the
       output, and its error or headroom sets the dropout figure.
     - Degrades margin
     - Confirmed. The keeper's error at 1.1 V is 6.4 mV (CI run), but its output device runs
       out of room near 1.04 V, so the dropout at 500 uA is now set there: 99.9 mV against 53.8 mV before (clean-clone CI run
       of 2026-12-25), still inside the 200 mV limit. The row
       ``held_regulation`` holds the keeper within the 10 mV that defines dropout at 1.1 V.
     - ``dropout`` (rows ``dropout``, ``held_regulation``)
   * - SE-6
     - The regulator's operating point failed at the slow corner.
     - Serious
     - The first keeper was always on, and two integrators on vset, each with its own offset, have
       no common balance. The keeper now runs only while the OTA is frozen, and every deck converges.
     - every regulator bench at the slow corner
   * - SE-7
     - A 2.6 MOhm detector divider is about 8,100 squares of res_high_po.
     - Degrades margin
     - The divider is 1.2 MOhm (15 units of W 0.35 L 85, about 1.1 uA at 1.3 V). res_xhigh_po stays
       unused, because it loses its temperature coefficient in ngspice and can give a false
       operating point.
     - ``quiescent``, and the bias layout in the next work
   * - SE-8
     - uv could start deasserted at power-on, and an lvt pull-up could leak past the starved
       pull-down when fast and hot, so that low never released.
     - Degrades margin
     - low's capacitor returns to vdd, its pull-up is regular Vt, and two inverters square the
       comparator's output first (RUN-7).
     - ``startup`` and ``restart`` at the fast corner
   * - SE-9
     - vref drives more than one gate, against the port table.
     - Minor
     - The port table and the datasheet say what vref drives.
     - the README's port table
   * - RUN-7
     - The first release stage drove a starved pull-down straight from the comparator, so the trip
       point moved to 1.127 V at the fast corner (the comparator's own crossing 1.058 V) and the
       1.1 V dip tripped there only.
     - Serious
     - Two inverters square the comparator's output before the release delay.
     - ``restart`` at every corner
   * - RUN-8
     - A start-up aid on pbias either left cas1 high on XCD after it ended, so that the OTA could not
       see fb pass vref for about 3 us (start-up peak 1.059 V at typical), or, left connected, held
       pbias up on a falling cell (restart 1.055 V at fast).
     - Serious
     - XCP, switched in by the start-up window only. The attempts are in the nr_ota notes.
     - ``startup``, ``restart``
   * - RUN-9
     - The model bench's mismatch sample (OTA block and fast-loop block in one operating point) took
       about 50 s at the slow corner once nr_bias held the detector and the keeper, and the bench
       ran past signoff's 30-minute limit in the clean-clone CI run of 2026-12-25.
     - Serious
     - The two halves of each sample run apart, a few seconds each.
     - ``model`` (rows ``model_agreement``, ``model_noise_ratio``) at every corner
   * - RUN-10
     - The model bench's code sweep stopped 6.8 mV off the operating point at one point (slow, code
       3, 500 uA), while the other 63 agreed within 1 uV. gmin stepping, which finishes most points
       of the sweep, ended there inside the default reltol with fb 4.9 mV under vref.
     - Serious
     - The code sweep ran at reltol 1e-4, and the clean-clone CI run on commit 8b4698f read
       0.00023 mV at worst. With every leaf extracted the sweep stopped off again at two codes, so
       every code now runs alone from its own operating point, as in the trim bench (nr_bias
       failure notes).
     - ``model`` (row ``model_agreement``) at every corner
   * - FP-1
     - In the first floorplan fb ran about 620 um of met5 and 210 um of met4 between the divider
       at the right, the OTA and the bias, about 90 fF alone and 150 to 170 fF between vss guard
       lines, against the 15 fF that the rows assume.
     - Serious
     - The plan takes the reviewer's placement C: the divider and the bias flipped
       under the OTA's port cluster, fb in met3 down the OTA's own fb column to the divider's pad
       and one short met5 run to the bias, about 115 um and 15 fF, with no guard lines and 5 um
       of space to other wires. The macro is not drawn yet.
     - the macro's configuration and its extracted wiring, not built yet (``signoff/pending``)
   * - FP-2
     - nbias ran about 780 um of met5 and 185 um of trunk, about 100 to 160 fF against 30 fF.
     - Degrades margin
     - Placement C gives one met5 line from the OTA to the fast stage and a short met4 drop to
       the bias, about 255 um and 27 fF, with no vss line at minimum space beside it.
     - as FP-1
   * - FP-3
     - Every MIM top plate and its connector in the leaves is on met4, so a met5 wire over a leaf
       couples to it. In the first floorplan fb crossed the fast stage's 50 um gate capacitor
       (about 14 fF from gate to fb).
     - Degrades margin
     - The layout script must refuse an fb, vset, vref or nbias segment over leaf met4.
       Placement C mirrors nr_fast, so that the wires between the OTA and the fast stage cross
       its device rows and no met4.
     - as FP-1
   * - FP-4
     - The port fan-out fails at nr_fast's vset, whose met3 piece lies under the leaf's met4 vout
       wire, and a via4 pad on a 0.9 um track pitch comes 0.145 um from the next track's met4
       riser (0.3 um needed). The trims share two columns 0.8 um apart.
     - Serious
     - vset's met3 is extended down its own empty column to a free landing, risers in a cluster
       run away from each other, the trims jog to their own columns, and the layout script
       checks every pad against the leaves' met4 before it writes the GDS.
     - as FP-1, and DRC and LVS of the macro
   * - FP-5
     - The path from the pass device's drain to the vout pin must stay under 1 Ohm, and a vdd pin
       far from nr_pass costs headroom.
     - Minor
     - Worked by hand: 0.12 Ohm in met1 and via1, 0.16 to 0.20 Ohm in the four met2 rows, 0.03
       Ohm in via2, 0.05 Ohm in via3 and 0.05 to 0.1 Ohm in via4 and a short met5 plate, about
       0.5 Ohm. The vout and vdd pins sit beside nr_pass.
     - the macro's layout notes, when it is drawn
   * - FP-6
     - The Kelvin routes of vout (divider top and vsense) were not defined, and nr_fast's own vout
       port (sink, nulling device, spike capacitors) belongs on the load side.
     - Minor
     - One short vout pin with both sense lines from its inner end; in placement C the divider's
       line runs along the bottom edge and vsense rises on met4 over nr_fast's device rows.
     - as FP-1
   * - FP-7
     - The macro would fail LVS against the benches' top level, which holds the two estimated
       wire capacitors.
     - Serious
     - The macro gets its own schematic without them, and its row instantiates it without the
       estimates, so that extracted wiring is not counted twice.
     - as FP-1
   * - FP-8
     - Pins and LEF need their metal, grid and uses.
     - Minor
     - Pins on met4 and met5 pin layers with labels in the top cell, on the kit's track grid;
       obstructions over li1 to met5 cut back around each pin; vdd USE POWER, vss USE GROUND,
       vref USE ANALOG; the datasheet says that no SoC met5 may pass over the macro.
     - signoff's ``lef`` check of the macro's configuration, not built yet
   * - FP-9
     - gate, vset, run, start, held and pull_on get top-level wiring that no corner row carries.
     - Degrades margin
     - Estimates for these nets go beside cwire_fb and cwire_nbias once the macro's extraction
       gives them, with a check of the extracted macro against every estimate.
     - as FP-1
   * - FP-10
     - The leaves alone cover 0.121 mm², so the macro cannot reach the 0.1 mm² aim as drawn.
     - Minor
     - Recorded as missed at about 0.16 mm². Reaching it would need the MIMs over the device rows
       of nr_ota and nr_fast, which the kit allows where the rows carry no via2 or met3, with Cc
       and the fast stage's gate capacitor moved too.
     - the macro's area figure, not built yet
   * - RUN-11
     - Slow corner, start-up into 500 uA: with the nulling device off at low vout, the fast loop
       and spike paths rang; no settling, or 1.12 V peaks.
     - Serious
     - Nulling switch on vset; spike paths wait for pull_on.
     - ``startup`` load rows
   * - RUN-12
     - ss, 0 C, 1.5 V, sink: pbias's start-up lag overdrove vcas; cas2 lifted vset through Cc;
       1.166 V at a converged step.
     - Serious
     - XM10 mirrors its own diode, XM9V, with 0.5 pF lag (XCV).
     - ``startup_peak_converged``
