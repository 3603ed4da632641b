Design review
=============

The plan was reviewed once before design, by reviewers who had no part in it
and read only the specification and the plan. A second set of cases came later
from a reading of the plan and the specification (17 to 19), and a third
from a review of the first cut as built (11 to 16). Findings 1 to 10 and 17
to 19 were checked against the design as built. Findings 11 to 16 are that
review's own measurements, of which 14 and 16 are repaired and the others not
yet. The last column names the bench or run that covers it. "Not built yet"
marks cases whose part comes with later work, each of which stands in
``signoff/pending``.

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
     - The fixed load is oversized: C1 4.33 pF, C2 3.82 pF and 92 fF
       between the pins at tt, code 32, so the clock sits at -72 ppm at tt
       and about -115 ppm at ss, where code 0 cannot reach a crystal with
       Lm +80 ppm.
     - high
     - The fixed MIMs are to be re-centred from the measured pin admittance,
       with the pin-to-pin capacitance counted in C0. Not built yet.
     - Not built yet; a bench printing C1, C2, C12 and the small-signal
       frequency at code 32 at every corner is to cover it, with
       ``clock_typ``, ``clock_corners`` and ``trimmed_error``.
   * - 12
     - With XIN equal to XOUT the comparator output rests inside the
       buffer's first trip region: 103 nW from VDDL at ff/70 C, 468 nW at
       -1 mV of input.
     - high
     - The comparator output is to rest at a rail when there is no swing.
       Not built yet.
     - Not built yet; I(VDDL) with XIN equal to XOUT is to be printed at
       every corner.
   * - 13
     - The start-up margin under mismatch was signed off at typical only;
       two samples at ss/0 C on 0.55 V gave 1.99 Rm.
     - high
     - The mismatch row runs its 40 samples at every corner, 0 and 70 C.
       The margin at ss/0 C comes back with the VS window (finding 15).
     - ``startup_margin_mismatch`` at every corner.
   * - 14
     - The hysteresis sweep restarts its DC solution from zero at every
       point at 0 C, and at ss/0 C ran past 15 minutes.
     - medium
     - The sweep is a 2 mV/s transient ramp, up and down over 50 mV either
       side of the self-biased level; all six points run in 5 s.
     - ``no_hysteresis`` at every corner; wall time of ``make check``,
       printed by ``.ci/run``.
   * - 15
     - With the pMOS wells on VDDO no sizing fits the VS window: 539 mV
       needed at ss/0 C, and the 5/4 um mirror starves there (4.15 nA at
       0.55 V, 7.9 ppm of pushing).
     - high
     - The amplifier's pMOS wells are to move to IREF, with larger mirror
       units. Not built yet.
     - ``pushing`` and ``startup_margin_corners`` at ss/0 C.
   * - 16
     - The oscillate window never passed its 0.5 mV gate, so frequency,
       duty and power were withheld. The cause was ngspice's default
       ``vntol`` of 1 uV, whose charge error integrates on XIN.
     - high
     - ``vntol=1e-10`` in every simulation, through the configuration's
       ``[spice] options`` and the block decks' own ``.option`` line. The
       window's drift at tt/25 C is -0.40 mV and its amplitude grows 0.6 %.
       The start at the zero-growth amplitude and the long run outside CI
       are not built yet.
     - ``oscillate``'s drift and growth figures at all seven points.
   * - 17
     - An ideal reference sink hides an IREF voltage that no real 5 nA
       reference can reach.
     - high
     - The lowest IREF voltage is 0.1 V (port table). Every bench that holds
       the mirror gives no figure below it, and ``minrail`` counts it as a
       failure.
     - ``negres``, ``pushing``, ``hysteresis``, ``startup``, ``oscillate``,
       ``minrail``.
   * - 18
     - The trimmed-error bench trims again at each temperature and tries
       only three crystals.
     - medium
     - The trim procedure must choose the code once from 25 C block runs,
       evaluate that code at the row's temperature, and sweep Lm from -80
       to +80 ppm in steps well below one code.
     - Not built yet.
   * - 19
     - The tester's wait after a trim change is measured where the bias
       recovers fastest.
     - medium
     - The trim change must also be run at ss/0 C, with the code pair the
       procedure measures, in both directions; the tester's wait comes from
       the longest settling time.
     - Not built yet.
