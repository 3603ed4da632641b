Design review
=============

The plan was reviewed once before design, by reviewers who had no part in it
and read only the specification and the plan. A second set of cases came later
from a reading of the plan and the specification. Each finding below was
checked against the design as built. The last column names the bench or run
that covers it; "not built yet" marks cases whose part comes with later work,
each of which stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - VS fed only by the mirror: the pMOS half adds no Gm, 2.6-3.2 Rm at
       tt, 70 C, code 63.
     - high
     - CVS, four 35 x 35 um MIM units (about 10 pF) from VS to VSS inside
       ``frisk_amp``.
     - ``negres`` (start-up rows at every corner, 0 and 70 C);
       ``hysteresis`` prints Gm and gain at each corner.
   * - 2
     - No VS window fits both ss/0 C and ff/70 C at a fixed current.
     - high
     - Flavours measured first (``make survey``, see the device survey).
       lvt stacks with the pMOS wells on VDDO narrow the spread from 0.43 to
       0.38 V, and the wide nMOS stack lowers VS by about 35 mV. The window
       still does not close at ss/0 C on 0.55 V, where VS wants 0.54 V.
       Recorded as a design failure and in the pending list.
     - ``hysteresis`` (VS, gain), ``negres`` at 0.55 V, ``pushing`` at
       every corner.
   * - 3
     - Schmitt feedback gives hysteresis at the planned VS.
     - high
     - MN2 and MP2 are regular-Vt 0.42/15 devices, over four decades weaker
       than the lvt input stacks.
     - ``no_hysteresis`` at every corner, 0 and 70 C. The run with VS 50 mV
       higher is not built yet.
   * - 4
     - Pseudo-resistor wells on a rail let leakage and gmin set the XIN
       bias.
     - high
     - Every chain well sits on a chain node. Benches run with gmin 1e-15,
       check that the bias moves under 1 mV at gmin 1e-14, and give no
       figure when XIN and XOUT differ by more than 2 mV. At ss/0 C the
       pushing bench's operating point falls back to a transient one and the
       check fails there.
     - ``negres``, ``pushing``, ``oscillate`` at every corner; the ss/0 C
       failure is pending.
   * - 5
     - The oscillate transient starts far from its large-signal bias.
     - high
     - ``oscillate`` is a command bench. A block run finds the common DC level
       of zero mean output current and the describing-function amplitude;
       the transient starts there with ``.ic`` and a 1 us kick of the
       motional branch, and gives no figure if mean(XIN - XOUT) drifts by
       more than 0.5 mV or the amplitude by more than 1 %.
     - ``oscillate`` at all seven points. The run with the step halved and
       the window doubled is not built yet.
   * - 6
     - The buffer's last stage burns the budget, and nothing holds the chain
       without IBC.
     - high
     - Every buffer stage is current-limited, starved on alternate sides, and
       CLK rests low with no IBC.
     - ``power`` prints each source; ``benches/comp_buf.sp`` prints the idle
       state. The power-up runs with IREF absent are not built yet.
   * - 7
     - The self-biased amplifier takes seconds to minutes to reach its bias.
     - medium
     - A start-up pair across the pseudo-resistor holds XIN on XOUT until a
       50 pA ramp lifts its gate to VDDO, after about 40 ms.
     - ``bias_startup`` at every corner, 0 and 70 C. The power-up runs in
       both rail orders are not built yet.
   * - 8
     - Gm twice the need: pulling of 23-35 ppm, and the reference fixture
       spends the pushing budget.
     - medium
     - Amplifier current 6.25 nA; reference fixture 10 Gohm.
     - ``pushing`` at every corner, codes 0, 32 and 63.
   * - 9
     - A trim change while running displaces the bias.
     - low
     - The tester waits a settling time after each code; the run that sets
       it is not built yet.
     - Not built yet.
   * - 10
     - The power table exceeded its own target.
     - low
     - Budget 55 nW; the power row prints each rail.
     - ``power``.
   * - 11
     - An ideal reference sink hides an IREF voltage that no real 5 nA
       reference can reach.
     - high
     - The lowest IREF voltage is 0.1 V (port table). Every bench that holds
       the mirror gives no figure below it, and ``minrail`` counts it as a
       failure.
     - ``negres``, ``pushing``, ``hysteresis``, ``startup``, ``oscillate``,
       ``minrail``.
   * - 12
     - The trimmed-error bench trims again at each temperature and tries
       only three crystals.
     - medium
     - The trim procedure must choose the code once from 25 C block runs,
       evaluate that code at the row's temperature, and sweep Lm from -80
       to +80 ppm in steps well below one code.
     - Not built yet.
   * - 13
     - The tester's wait after a trim change is measured where the bias
       recovers fastest.
     - medium
     - The trim change must also be run at ss/0 C, with the code pair the
       procedure measures, in both directions; the tester's wait comes from
       the longest settling time.
     - Not built yet.
