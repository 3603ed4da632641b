Design review
=============

The plan was reviewed once before design, by reviewers who had no part in it
and read only the specification and the plan. A second set of cases came later
from a reading of the plan and the specification (17 to 19), and a third
from a review of the first cut as built (11 to 16). The move of the amplifier's
pMOS wells to IREF had one fresh reviewer of its own, given only the
specification and the changed plan (20 to 26). A review of the drawn core,
with its extracted netlist and a CI run, added 27 to 31, and a review of the
model and trim, which split the model's clock into its pin elements, added
32 to 36. The last column
names the bench or run that covers each finding. Figures marked "extracted"
come from runs on the drawn core; the runs outside CI are make targets, each
named where it is used, and ``signoff/pending`` holds what is still open.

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
     - The amplifier's pMOS wells sit on the mirror's gate node IREF, whose
       forward body bias tracks the pMOS threshold (finding 15); the mirror
       units are 10/8 um and five of them feed VS, 6.25 nA. On the
       extracted core VS is 458 mV at ss/0 C on 0.55 V, leaving the mirror
       92 mV, and 187 mV at ff/70 C (hysteresis, signoff sim). The first
       cut's attempts are in the design failures.
     - ``hysteresis`` prints VS at every corner; ``pushing`` prints the
       VDDO current at 0.55 and 0.65 V (+1.6 % at ss/0 C, extracted);
       ``negres`` at 0.55 V.
   * - 3
     - Schmitt feedback gives hysteresis at the planned VS.
     - high
     - MN2 and MP2 are regular-Vt 0.42/15 devices, over four decades weaker
       than the lvt input stacks. With VS held 50 mV above its self-biased
       level the ramp reads 0.0017, 0.0024 and 0.0004 mV at tt, ss/0 C and
       ff/70 C (``make hysteresis-vs``, schematic, as the amplifier is
       reached alone; 10/0.6 um pMOS).
     - ``no_hysteresis`` at every corner, 0 and 70 C; ``make
       hysteresis-vs``.
   * - 4
     - Pseudo-resistor wells on a rail let leakage and gmin set the XIN
       bias.
     - high
     - Every chain well sits on a chain node. Benches run with gmin 1e-15,
       check that the bias moves under 1 mV at gmin 1e-14, and give no
       margin when XIN and XOUT differ by more than 2 mV; the project's own
       row ``pin_split`` holds that split under 2 mV. Every plain deck
       fails its run when ngspice falls back to a transient operating point
       (``benches/oplog.py``, run after each deck).
     - ``negres`` (``pin_split``), ``pushing``, ``oscillate`` at every
       corner; the planted fault ``pseudores_wells_vss`` (wells on VSS in
       netlist and layout alike) must fail ``pin_split``: it splits the pins
       by 2.4-4.9 mV at tt (``signoff sim ... negres`` on a patched copy,
       extracted).
   * - 5
     - The oscillate transient starts far from its large-signal bias.
     - high
     - A block run finds the common DC level and the describing-function
       amplitude; two 24-cycle probes then give the envelope's growth at
       that amplitude and 1.2 times it, and the window starts at the
       interpolated zero-growth amplitude. The transient gives no figure if
       mean(XIN - XOUT) drifts by more than 0.5 mV or the amplitude by more
       than 1 % over the window. The probes run at T/600; the run with the
       step halved and the window doubled (``make step-halved``: T/6000,
       200 cycles) gives -33.05 ppm and 54.31 % duty at tt/25 C, against
       -33.27 ppm and 54.31 % from the oscillate run at T/3000 and 100
       cycles (both ``signoff sim``, extracted): 0.22 ppm apart, with the
       window's drift -0.007 mV. On the current core the pair reads -10.82
       and -10.98 ppm, 0.16 ppm apart, and 51.79 % duty both.
     - ``oscillate`` at all seven points prints both probes' growth, the
       start amplitude and the window's growth; ``make step-halved``.
   * - 6
     - The buffer's last stage burns the budget, and nothing holds the
       chain without IBC.
     - high
     - Every buffer stage is current-limited, starved on alternate sides,
       and CLK rests low with no IBC. Power-up in both rail orders, the
       reference on time or 10 ms late (``make powerup``, extracted): CLK
       stays below 0.12 V until IREF arrives at ss/0 C and ff/70 C, and
       VDDL draws 0.32 nW at ss/0 C and 14.4 nW at ff/70 C while IREF is
       absent.
     - ``power`` prints each source; ``idle`` prints I(VDDL) with XIN equal
       to XOUT; ``make powerup``.
   * - 7
     - The self-biased amplifier takes seconds to minutes to reach its
       bias.
     - medium
     - A start-up pair across the pseudo-resistor holds XIN on XOUT until a
       50 pA ramp lifts its gate to VDDO. From power-up at code 63 the bias
       settles within 3.0 ms of the reference's arrival in every rail order
       (``make powerup`` on the current core).
     - ``bias_startup`` at every corner, 0 and 70 C; ``make powerup``.
   * - 8
     - Gm twice the need: pulling of 23-35 ppm, and the reference fixture
       spends the pushing budget.
     - medium
     - Amplifier current 6.25 nA; reference fixture 10 Gohm.
     - ``pushing`` at every corner, codes 0, 32 and 63.
   * - 9
     - A trim change while running displaces the bias.
     - low
     - A code change kicks XIN by at most 0.89 mV, which returns within 0.2
       mV in 0.11 ms, but at ss/0 C the split between the pins takes
       seconds to decay when there is no swing (2.9 mV left 0.59 s after 31
       to 32, ``make trimchange`` on the current core). The crystal's own envelope settles with
       2Lm/Rm = 0.26 s, which the run does not hold (no motional branch).
       The tester's wait is 1.3 s after a code change: five envelope time
       constants, longer than the bias's.
     - ``make trimchange`` (31 to 32 and back, 16 to 48 and back, ss/0 C
       and ff/70 C).
   * - 10
     - The power table exceeded its own target.
     - low
     - Budget 55 nW; the power row prints each rail. With the comparator
       and buffer at 5 nA the macro draws 89.5 nW at tt/25 C and 144 nW at
       ff/70 C, 133 nW of it from VDDL (``signoff sim ... oscillate``,
       extracted): over the budget, under the 150 nW row.
     - ``power`` at tt/25 C.
   * - 11
     - The fixed load is oversized: C1 4.33 pF, C2 3.82 pF and 92 fF
       between the pins at tt, code 32, so the clock sits at -72 ppm at tt
       and about -115 ppm at ss.
     - high
     - The fixed MIMs were re-centred from the pin admittance of the
       extracted core, with the pin-to-pin capacitance counted in C0, and
       split toward XIN to lower pushing (20.5 um on XIN, 23 um on XOUT).
       At code 32, C1, C2 and C12 are 3.89 pF, 2.95 pF and 142 fF at tt,
       with a small-signal frequency of +8.5 ppm; -36.6 ppm at ss and +42.7
       ppm at ff (``load``, extracted core). The tt oscillate transient
       sits about 40 ppm lower (-33.3 ppm, ``signoff sim ... oscillate``),
       outside the aim of +/-20 ppm. The three splits of the fixed MIMs
       tried that raise it push pushing at ss/0 C past 5 ppm (design
       failures), so it is pending.
     - ``load`` at every corner (``make figures``); ``clock_typ`` and
       ``clock_corners``; ``trim_up``, ``trim_down`` and ``trimmed_error``
       from the model, which miss (pending; design failures, trim range
       compressed by the swing).
   * - 12
     - With XIN equal to XOUT the comparator output rests inside the
       buffer's first trip region: 103 nW from VDDL at ff/70 C, 468 nW at
       -1 mV of input.
     - high
     - Two bias currents switched by the comparator's output give it about
       +/-10 mV of hysteresis, so with no swing it rests at a rail. With
       XIN equal to XOUT and IBC at 5 nA, VDDL draws 54.9 nW at tt, 43.8 nW
       at ss and 70.7 nW at ff (``make figures``, extracted).
     - ``idle`` at every corner (``make figures``): XIN - XOUT stepped by
       0.5 mV over +/-30 mV and back, I(VDDL) and CLK at rest.
   * - 13
     - The start-up margin under mismatch was signed off at typical only;
       two samples at ss/0 C on 0.55 V gave 1.99 Rm.
     - high
     - The mismatch row runs its 40 samples at every corner, 0 and 70 C, on
       the extracted core.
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
     - The wells moved to IREF after the fresh review (20 to 26), with 10/8
       um mirror units. The review's plan of nMOS at L = 0.5 um lost margin
       and was amended (26). Pushing at ss/0 C is 4.68 ppm (extracted,
       ``signoff sim ... pushing``); its attempts and its mechanism are in
       the design failures (Pushing at ss/0 C).
     - ``pushing`` and ``startup_margin_corners`` at ss/0 C.
   * - 16
     - The oscillate window never passed its 0.5 mV gate, so frequency,
       duty and power were withheld. The cause was ngspice's default
       ``vntol`` of 1 uV, whose charge error integrates on XIN.
     - high
     - ``vntol=1e-10`` in every simulation, and the window starts at the
       zero-growth amplitude (finding 5). A second numerical drift,
       0.9-1.2 mV at three points once the comparator ran at 5 nA, came
       from ngspice's current tolerances; the free-running transients now
       run with ``abstol=1e-15 reltol=1e-5``, and the window drifts at most
       0.31 mV at the seven points (``signoff sim ... oscillate``,
       extracted). How far the window sits from the steady state is bounded
       by ``make window-later`` (finding 31).
     - ``oscillate``'s drift and growth figures at all seven points; ``make
       window-later``.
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
     - ``trimmed_error`` (``model``): the code is chosen from the model at
       25 C and the corner's process, kept at 0 and 70 C, over Lm from -80
       to +80 ppm in 1 ppm steps (half a ppm of clock, against 2-4 ppm a
       code).
   * - 19
     - The tester's wait after a trim change is measured where the bias
       recovers fastest.
     - medium
     - The trim change runs at ss/0 C and ff/70 C, in both directions, for
       31 to 32 and 16 to 48 (finding 9).
     - ``make trimchange``.
   * - 20
     - IREF picks up 9-11 % of the XIN swing through the pMOS gate-to-well
       capacitance, so IBC ripples by about +/-13 %.
     - medium
     - Accepted. A 400 um2 pMOS capacitor to VDDO cut the pickup only to
       7.5 %, a cancelling capacitor from XOUT to about 5 % at best, and a
       separate well node fed through a pMOS floated 113-140 mV above IREF
       at ss/0 C (scratch runs of the review, schematic). On the extracted
       core IREF carries 13 % of the XIN drive (scratch AC run). Duty is
       judged with the ripple in place.
     - ``duty`` at every corner (``oscillate``).
   * - 21
     - The amplifier's source junctions are forward biased from VS to the
       well on IREF.
     - low
     - At most 285 mV at ss/0 C, 0.46 pA (review). On the extracted core at
       ss/0 C the junctions are 307 mV forward on 0.55 V and pass 1.99 pA
       from VS into the well, 0.22 pA on 0.65 V, 0.03 % of the mirror's
       feed (scratch copy of ``pushing``). The drawn dummies, first with VS
       diffusions beside that well, now stand apart on IREF.
     - ``pushing`` and ``negres`` on the extracted core.
   * - 22
     - Well leakage of the amplifier loads IREF.
     - low
     - 28 pA at ff/70 C, 0.6 % of the reference (review); no fix needed.
     - ``negres`` prints IREF at every point.
   * - 23
     - Pushing through the wells' tracking of VDDO.
     - medium
     - 1-1.7 ppm at code 32 in the review. At ss/0 C and code 0, IREF rises
       100 mV with the rail and takes about 30 fF off XIN, which gives 3.1
       to 3.3 ppm of the row's 4.68 ppm; the mirror's feed gives the rest
       (finding 29, scratch copies of ``pushing``, extracted).
     - ``pushing`` at every corner, codes 0, 32 and 63.
   * - 24
     - MP2 gets forward body bias with the wells on IREF, which could
       strengthen the Schmitt feedback.
     - medium
     - No hysteresis seen (finding 3).
     - ``no_hysteresis``; ``make hysteresis-vs``.
   * - 25
     - With IREF absent the wells sit near VDDO; latch-up of the well on a
       signal-dependent node.
     - low
     - Nothing latches with IREF absent (``make powerup``). The amplifier's
       well is drawn apart with its own n ring on IREF, inside a p ring on
       VSS.
     - ``make powerup``; the core's DRC (LU rules) in ``signoff run``.
   * - 26
     - The first plan's nMOS at L = 0.5 um lost start-up margin at ff/70 C
       and at tt.
     - high
     - Amended before building: the nMOS stay at L = 1 um and the current
       rose instead.
     - ``startup_margin_typ`` and ``startup_margin_corners``.
   * - 27
     - Duty at ss/0 C is 58.1 %, 2 % from the 60 % limit, and passes it under
       mismatch. The comparator and buffer alone at 1.62 V, with the pins
       forced by antiphase sines, give 55.4 to 57.9 % from 50 to 200 mV, and
       49.0 to 61.2 % at 80 mV over fixed-seed mismatch samples (scratch
       runs of the review, extracted).
     - high
     - Buffer stage 1 is starved on both sides: its trip is where a
       0.42/1 um pull-down carries a 32 nA head, 0.51 to 0.54 V over 12
       mismatch seeds (schematic, tt), under an 80 nA limit three times the
       head. The ``duty`` bench forces the drawn core's pins through
       100 kohm at 88 and 206 mV, the least and greatest steady amplitudes,
       and gives 46.1 to 56.3 % over the corners at 0 and 70 C (``signoff
       sim``); ``oscillate`` gives 51.3 to 54.2 % (CI). The project row
       ``duty_mismatch`` runs it on 16 samples at every corner: 40.9 to
       86.5 %, and sample 2 has no clock at 88 mV at tt/0 C and ss/0 C, so
       it stands pending (CI).
       The comparator's edges stay slow at 2.5 nA, and its mirrors set the
       spread (design failures, comparator output and buffer redrawn; Duty
       under mismatch).
     - ``duty`` (``oscillate``); ``duty_mismatch`` (``duty``, 16 samples,
       pending).
   * - 28
     - The comparator output's wiring doubled the macro's power. CMP runs
       through all four comparator and buffer rows and carries 36 fF (review,
       extracted), so IBC rose to 5 nA to slew it.
     - high
     - The comparator's output pair and buffer stage 1 sit side by side at
       the spine end of the comparator rows and CMP carries 19 fF; IBC is
       2.5 nA again, the comparator's upper branch runs at gain 1 with the
       pull-up at gain 2, and the buffer's limits are tapered with its
       switching devices by the spine. The macro draws 54.9 nW at tt/25 C,
       46.6 nW of it from VDDL, 69.4 nW at ff/0 C and 87.2 nW at ff/70 C
       (``oscillate``, CI, extracted), against aims of 45 and 75 nW that are
       not met (design failures, comparator output and buffer redrawn).
     - ``power`` at tt/25 C; power by rail at every corner (``oscillate``).
   * - 29
     - The pushing mechanism on record was wrong. Pushing at ss/0 C and code
       0 is 4.68 ppm against the 5 ppm row.
     - medium
     - The note is corrected (design failures, Pushing at ss/0 C). The
       amplifier well's junction current is 0.03 % of the mirror's feed. The
       feed rises 3.0 % between the rails at 92 mV of mirror drop, which
       gives 1.2 to 1.4 ppm, and IREF's tracking of the rail takes about
       30 fF off XIN, which gives 3.1 to 3.3 ppm (scratch copies of
       ``pushing``, extracted). The amplifier's pMOS fingers went from 25/1
       to 10/0.6 um, which cuts the change of C1 between the rails at ss/0 C
       and code 32 from -19.6 to -3.2 fF. Pushing is now 3.85 ppm worst
       (ss/0 C, CI, extracted), although the mirror's drop there fell from 92 to
       83 mV (design failures, Pushing through the amplifier's pMOS gate
       area).
     - ``pushing`` at every corner.
   * - 30
     - CI took 53 min on 8 cores against an aim of 30 (``make check`` on a
       clean clone, 3153 s). Each oscillate point runs 184 cycles at T/3000
       with the tight current tolerances, 72 of them in probes that only set
       the start.
     - medium
     - The probes run at T/600 with ``reltol=1e-4`` and every release at
       ``itl1=2000``; the window is unchanged. The slowest point takes
       21.2 min and tt/25 C moved by 0.07 ppm and 0.006 % of duty
       (``signoff sim``, extracted; design failures, Oscillate bench
       time). ``make step-halved`` stands 0.22 ppm from it (0.16 ppm on
       the current core). With the model
       and agreement benches and the bank fault added, ``make check`` on a
       clean clone took 3429 s, still over the aim. The benches now simulate
       the core's extraction with its parallel fingers merged and a bank
       with one multiplied instance per bit, 4.7 times faster with the
       periods equal within 0.003 ppm, and ``make check`` took 948 s, then
       918 s and 817 s, and 1019 s and 910 s with the model's end-code
       swings (design failures, CI time).
     - Wall time of ``make check``, printed by ``.ci/run``.
   * - 31
     - The long-window run (``make window-later``), ten oscillate windows,
       takes about ten hours on one core and has never finished.
     - low
     - Replaced by two windows released 3 % apart in amplitude (38 min on
       one core): the clock falls 0.87 ppm per mV and the growth reaches
       zero 2.55 mV above the window, so the steady tt/25 C clock lies about
       2.2 ppm below the window's; with a factor of two the bound is 4.4
       ppm, over the 1 ppm aimed at. On the current core the same run takes
       11 min and gives 3.4 ppm, bound 6.8 ppm (design failures, The window
       against the steady state).
     - ``make window-later``.
   * - 32
     - The trim range was compressed by the amplifier's clipping, not by the
       banks: at ff/0 C and code 32 the quadrature of Y21 and the lost Gm
       pulling gave -54.4 and -20.5 ppm of the model's -84.6 ppm large-signal
       shift; XOUT, swinging 1.24-1.38 times XIN with C1 above C2, bottomed
       at VSS, where MN0 went into triode. The pending note named XOUT rising
       past VS instead.
     - high
     - Not fixed in the macro. An amplitude loop that takes feed from VS as
       XIN's swing grows met the range at every point it ran (ff/0 C: +160.6
       and -113.1 ppm, ``signoff sim``, extracted), but its detector gate's
       leakage-biased DC path drifted through the oscillate window with each
       of three sizes, at five of seven points with the last, so the loop is
       out (design failures, Trim rows with the amplitude loop;
       Release with the loop). The mechanism is corrected in
       ``signoff/pending`` and README. The model bench prints the steady
       swing, XOUT's trough and headroom and the clock's slope at codes 0,
       32 and 63.
     - ``trim_up``, ``trim_down`` (``model``, pending).
   * - 33
     - The pins drift with temperature even in the linear limit: at ff from
       25 to 70 C, -15.2 ppm at code 0 and -10.3 ppm at code 32, in Im Y22
       and Im Y12, as the stacks leave saturation on a VS of about 180 mV.
     - high
     - Not fixed in the macro. With the loop, C2 above C1 took the drift at
       code 32 to -7.0 ppm and the amplifier's nMOS at 11/0.5 um fingers
       (the same W/L, a quarter of the gate area) to -3.6 ppm (ff/70 C,
       ``signoff sim``, extracted); both went out with the loop, since
       without it the swing, not the pins, sets most of the drift.
     - ``trimmed_error`` (``model``, pending); the model bench prints the
       linear-limit drift at codes 0, 32 and 63 and its split.
   * - 34
     - ``model_agreement`` read the model at the transient's amplitude, so
       it passed while the model's own steady state lay 20 ppm away; the
       large-signal pins were emulated only at code 32.
     - high
     - The agreement bench compares the model at its own steady amplitude
       and prints both amplitudes and the model at the window's; the model
       emulates swings at codes 0 and 63 too, each at its own steady
       amplitude, with a correction linear in the code.
     - ``model_agreement`` (``agreement``).
   * - 35
     - One fixed-seed mismatch sample silences the clock at 88 mV, and the
       record understates the duty spread.
     - high
     - Taken up with the comparator's sizing for mismatch, after the loop,
       since the loop changes the swings that the comparator sees.
     - ``duty_mismatch`` (pending).
   * - 36
     - Records out of step with the runs: the duty figures, and the bank's
       units multiplied by m, so each bit's copies share one mismatch draw,
       which no document states.
     - medium
     - Taken up with finding 35.
     - Review of the records.
   * - 37
     - Start-up claims held at code 63 alone: below it, off bank plates pull
       XIN after the start-up pair lets go. Pin load and trim start unstated.
     - medium
     - No row asks below code 63; documents corrected.
     - Review of the records.

Range crossings
---------------

Each block's shortest bench was run once, outside CI, at the crossings that
the specification's ranges allow (``make crossings``), on the extracted core
with the banks and fixed MIMs as schematics. The corners are ss at 0 C with the
MIM high, the CI corner ``ss_000C``; ff at 70 C on the low rails, 0.55 V and
1.62 V, with the MIM low (``ff_070C_low_rail``); ff at 70 C on 0.65 V and
1.98 V with the MIM high (``ff_070C_mim_high``); and ss at 0 C on 0.55 V and
1.62 V with the MIM low (``ss_000C_mim_low``). ``negres`` and ``hysteresis``
also run at the other temperatures of their rows. The longer benches
(``startup``, ``pushing``, ``oscillate``, ``minrail``) were not run there.

No block stops working at the crossings and no row is missed (the run of
the core with the redrawn comparator and the 10/0.6 um amplifier pMOS). The
least start-up margin is 2.74 Rm at 0.55 V (ff devices, MIM high, 70 C) and
3.01 Rm on that corner's 0.65 V, and the largest hysteresis is 0.026 mV
(ss/0 C); the review of the earlier drawn core found 2.78 Rm, 3.02 Rm and
0.027 mV there. The amplifier's intrinsic gain is lowest at ff/70 C on
0.55 V, 6.0.

Start-up margin at code 63 (``negres``). On the corners whose rail is 0.55 V
the points of the 0.55 V rows repeat these exactly.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDDO
     - Temperature
     - Margin (Rm)
     - XIN - XOUT (uV)
     - Bias move at gmin 1e-14 (uV)
     - IREF (V)
   * - ``ss_000C``
     - 0.55 V
     - 0 C
     - 3.68
     - 320
     - 0.82
     - 0.151
   * - ``ss_000C``
     - 0.55 V
     - 25 C
     - 3.55
     - 25.8
     - 0.46
     - 0.208
   * - ``ss_000C``
     - 0.55 V
     - 70 C
     - 3.15
     - 1.13
     - 0.027
     - 0.308
   * - ``ff_070C_low_rail``
     - 0.55 V
     - 0 C
     - 5.15
     - 0.155
     - 0.11
     - 0.318
   * - ``ff_070C_low_rail``
     - 0.55 V
     - 25 C
     - 4.73
     - 0.0579
     - 0.15
     - 0.374
   * - ``ff_070C_low_rail``
     - 0.55 V
     - 70 C
     - 3.49
     - 0.00449
     - 0.63
     - 0.472
   * - ``ff_070C_mim_high``
     - 0.65 V
     - 0 C
     - 4.05
     - 0.152
     - 0.054
     - 0.418
   * - ``ff_070C_mim_high``
     - 0.65 V
     - 25 C
     - 3.75
     - 0.0663
     - 0.33
     - 0.474
   * - ``ff_070C_mim_high``
     - 0.65 V
     - 70 C
     - 3.01
     - 0.00458
     - 0.82
     - 0.572
   * - ``ff_070C_mim_high``
     - 0.55 V
     - 0 C
     - 3.96
     - 0.257
     - 0.11
     - 0.318
   * - ``ff_070C_mim_high``
     - 0.55 V
     - 70 C
     - 2.74
     - 0.00417
     - 0.63
     - 0.472
   * - ``ss_000C_mim_low``
     - 0.55 V
     - 0 C
     - 4.80
     - 320
     - 0.82
     - 0.151
   * - ``ss_000C_mim_low``
     - 0.55 V
     - 25 C
     - 4.63
     - 25.8
     - 0.46
     - 0.208
   * - ``ss_000C_mim_low``
     - 0.55 V
     - 70 C
     - 4.11
     - 1.13
     - 0.027
     - 0.308

Amplifier bias and hysteresis (``hysteresis``). Trip points are the ramp's
offset from the self-biased level at the output's crossings, reached 25 s and
75 s into the 2 mV/s ramp.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - VS (mV)
     - XIN bias (mV)
     - Gm (nS)
     - Gain
     - Trip up, down (uV)
     - Trip times (s)
     - Hysteresis (mV)
   * - ``ss_000C``
     - 0 C
     - 466.6
     - 243.3
     - 330.0
     - 133.8
     - 49.7, 24.2
     - 25.02, 74.99
     - 0.026
   * - ``ss_000C``
     - 70 C
     - 299.3
     - 140.8
     - 290.3
     - 47.8
     - -67.3, -82.6
     - 24.97, 75.04
     - 0.015
   * - ``ff_070C_low_rail``
     - 0 C
     - 339.4
     - 202.4
     - 357.6
     - 57.0
     - 150.1, 134.1
     - 25.07, 74.93
     - 0.016
   * - ``ff_070C_low_rail``
     - 70 C
     - 164.1
     - 100.8
     - 315.7
     - 6.0
     - 1089.1, 1087.8
     - 25.55, 74.46
     - 0.0013
   * - ``ff_070C_mim_high``
     - 0 C
     - 360.4
     - 202.7
     - 364.1
     - 75.3
     - 104.4, 83.5
     - 25.05, 74.96
     - 0.021
   * - ``ff_070C_mim_high``
     - 70 C
     - 180.1
     - 101.1
     - 321.1
     - 8.7
     - 513.4, 511.1
     - 25.26, 74.74
     - 0.0022
   * - ``ss_000C_mim_low``
     - 0 C
     - 466.6
     - 243.3
     - 329.4
     - 137.0
     - 47.2, 26.6
     - 25.02, 74.99
     - 0.021
   * - ``ss_000C_mim_low``
     - 70 C
     - 299.3
     - 140.8
     - 289.9
     - 48.2
     - -68.8, -81.1
     - 24.97, 75.04
     - 0.012

Logic rail at rest (``idle``), code 32, XIN - XOUT stepped over +/-30 mV and
back at each corner's own temperature. The idle figure is the worst hold
without an edge. The range over the holds counts the two holds with an edge,
and the comparator output's level at the start and end of each hold spans the
same range as its mean.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDDL
     - Idle VDDL (nW)
     - VDDL over the holds (nW)
     - CLK at rest, up and back (V)
     - CMP over the holds (V)
     - IREF (V)
     - Lowest IBC (V)
   * - ``ss_000C``
     - 1.62 V
     - 19.9
     - 15.6 to 19.9
     - 0.000, 1.62
     - 0.012 to 1.606
     - 0.151
     - 0.282
   * - ``ff_070C_low_rail``
     - 1.62 V
     - 23.6
     - 18.8 to 23.6
     - 0.000, 1.62
     - 0.015 to 1.604
     - 0.472
     - 0.153
   * - ``ff_070C_mim_high``
     - 1.98 V
     - 32.2
     - 25.9 to 32.2
     - 0.000, 1.98
     - 0.016 to 1.964
     - 0.572
     - 0.152
   * - ``ss_000C_mim_low``
     - 1.62 V
     - 19.9
     - 15.6 to 19.9
     - 0.000, 1.62
     - 0.012 to 1.606
     - 0.151
     - 0.282

Pin load at code 32 (``load``), at each corner's own rail and temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - C1 (pF)
     - C2 (pF)
     - C12 (fF)
     - Small-signal offset (ppm)
   * - ``ss_000C``
     - 3.912
     - 3.252
     - 121.7
     - -12.6
   * - ``ff_070C_low_rail``
     - 3.296
     - 2.667
     - 182.9
     - +64.5
   * - ``ff_070C_mim_high``
     - 3.843
     - 3.249
     - 181.4
     - -18.1
   * - ``ss_000C_mim_low``
     - 3.362
     - 2.651
     - 121.7
     - +73.2
