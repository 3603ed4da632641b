Design failures
===============

Each failure met while designing the first cut, with its cause and the fix or
the reason it stands. Figures come from schematic runs named with each note.

VS window at ss/0 C
-------------------
The amplifier's supply node VS needs about 0.54 V at ss/0 C on a 0.55 V rail
(``make survey``), where the mirror needs three thermal voltages of drop, while
at ff/70 C it falls to 0.16 V. No flavour pair closes the window: lvt devices
spread 0.41 V over the six points, regular-Vt ones sit above 1.1 V. The pMOS
wells were moved from VS to VDDO, which narrows the spread by 47 mV through the
body effect, and the nMOS stack was made three times wider, which lowers VS by
about 35 mV. At ss/0 C the mirror is still starved on 0.55 V: Gm falls to
232 nS (``hysteresis``) and the start-up margin is 2.04 Rm (``negres``), just
above its row. Supply pushing at ss/0 C is about 7.9 ppm in a run without the
buffer, over the 5 ppm row.

The amplifier's pMOS wells then moved to the mirror's gate node IREF, whose
forward body bias tracks the pMOS threshold, with 10/8 um mirror units (see
"Pushing at ss/0 C" below and the design review).

Pushing from the mirror's drop
------------------------------
With 7.5 nA and the first nMOS size, pushing was 11.5 ppm at tt/0 C, code 0
(``pushing``): the mirror lost about 10 % of its current at 0.55 V. The
amplifier current was lowered to 6.25 nA and the nMOS stack widened; the same
bench now gives 4.6 ppm.

Gate-biased pseudo-resistor rectified the pin swing
---------------------------------------------------
A pMOS pair with its gate held from a replica of the bias settled quickly,
but a pMOS whose gate is fixed conducts far more when its source rises, so it
rectified the 0.18 V pin swing and pulled the XIN mean 35 mV down within a
few milliseconds (``oscillate`` at tt/25 C). It was replaced by the symmetric
back-to-back chain, whose current depends only on the voltage across it.

Plain chain too slow to bias at 0 C
-----------------------------------
The back-to-back chain alone reached its bias in 13.5 s at tt/0 C and not
within 20 s at ss/0 C (``startup``), because its resistance spans five decades
over the corners and 1.4 Gohm is the least allowed at ff/70 C. A start-up
pair across the chain now holds XIN on XOUT until a 50 pA ramp lifts its gate
to VDDO; the bias settles within 45 ms at every corner.

IREF below what a real reference reaches
----------------------------------------
With 4/8 um mirror units, IREF sat below 0.1 V at ss/0 C on 0.55 V. The units
are now 5/4 um, which keeps IREF at 0.17 V there (``negres``).

Feedback device outside the model's range
-----------------------------------------
A regular-Vt pMOS of 0.42/20 um hits a model bin whose output-resistance
parameter is negative at ss, and ngspice stops. MN2 and MP2 are 0.42/15 um.

Operating point at the comparator's balance
-------------------------------------------
With XIN equal to XOUT the comparator sits at its trip point and the buffer's
starved stages float, so ngspice's operating point failed and fell back to a
transient one, which leaves slow nodes away from DC. Benches raised ``itl1``
to 5000 (later 100000, see below), and the Python benches fail on any
fallback. The plain decks cannot see it. In the first cut's CI run only the
pushing bench at ss/0 C fell back (found by searching the run logs), and its
2 mV check then withheld the figure.

Floating plates of the off bank units
-------------------------------------
A switched-off unit's plate swings below ground with the pin and its switch
pumps charge onto it until its mean current is zero, which takes seconds. The
oscillate bench starts those plates at their balance level, found from the
switch's DC curve.

Comparator mirrors ratioed by width
-----------------------------------
pfet_01v8 subthreshold current hardly changes with width between 0.42 and
8 um, so a tail four times wider gave 1.05 times the current. Every ratio in
the comparator and buffer is now set by fingers of equal width.

Comparator skew from its mirrors
--------------------------------
Mirror gates of 16 um2 gave node time constants of 1 to 6 us, 6 us of delay
and 1.3 us of skew, and a five-transistor OTA with a common-source stage gave
0.9 us of skew because its internal node swings asymmetrically about its trip.
The comparator is a symmetric OTA with small right and upper mirrors and a
larger left diode, so both output paths lag alike (0.04 us skew at tt,
``benches/comp_buf.sp``).

Buffer trip point, ringing and mismatch
---------------------------------------
With a 0.35 um stage-1 pMOS the buffer tripped 0.19 to 0.42 V above mid-rail
(0.7 to 1.3 us of skew); with a 4 um one its gate loaded the comparator. At
ff/70 C the slow comparator output hovered at the stage-1 trip and the chain
rang through its bias node. Stage 1 is now 0.42/1 um with an 80 nA limit, a
weak keeper snaps it through its trip, and both bias nodes carry 200 fF. The
limits rise about twice a stage, not four times, because stage 1 needs its
80 nA. Minimum-size limit devices mismatched by up to 56 mV in the models, so
the nMOS bias diode has four fingers and the stage-1 limit twenty-four.

Leakage of short pMOS and of the idle detector
----------------------------------------------
pfet_01v8 at L = 0.15 um leaks 29 nA/um at ff/70 C, so every pMOS in the
comparator and buffer is at least 0.35 um long. An idle detector built on a
pMOS leaker drifted 1.6 decades over the corners against the lvt nMOS; it now
compares an lvt leakage reference, mirrored 8:1, with the IBC-fed finger.

XIN mean drifts in the oscillate window
---------------------------------------
XIN floats on a chain of about 1e11 ohm, and in the first cut's 100-cycle
transient the mean of XIN - XOUT crept by 1 to 5 mV, past the bench's 0.5 mV
gate, so frequency, duty and power were withheld. The creep was numerical.
ngspice stops Newton once node voltages move less than ``vntol``, whose default
of 1 uV leaves a small charge error at every accepted time point, and on a node
held only by picoamperes those errors add up over the window. A finer time
step did not remove it (3.5 mV at T/8000 in the whole macro). The cause was
first taken for a slow relaxation of the start state, and eight start states
were tried without success.

Every simulation now runs with ``vntol=1e-10``, set once in the sign-off
configuration's ``[spice] options``, which reaches the plain decks and the
command benches' headers alike. With it the window's drift at tt/25 C is
-0.40 mV and the frequency is unmoved (``signoff sim ... oscillate --corner
tt_025C``: -73.8 ppm against -72.9 ppm unjudged before).

Attempts recorded at tt/25 C with the default ``vntol``, each a full
``oscillate`` run:

.. list-table::
   :header-rows: 1

   * - Start state
     - Drift of XIN - XOUT over the window
   * - common level from the block run, gate-biased pseudo-resistor
     - 8.5 mV
   * - common level from the block run, back-to-back chain
     - 1.9 mV
   * - the same with the off bank plates at their balance level
     - 3.2 mV
   * - level set by two probe runs at T/400
     - 1.1 mV
   * - level and amplitude set by three probe runs
     - 4.4 mV, the amplitude 29 % high
   * - level and amplitude set by three probe runs at T/3000
     - 3.8 mV
   * - level set by two probe runs at T/3000 (the committed bench)
     - 1.2 mV
   * - the committed start, window at T/8000
     - 3.5 mV
   * - level set where two longer probes stop creeping
     - no clock: the step moved XIN past the comparator's range

Operating point at gmin 1e-14 with the tight vntol
--------------------------------------------------
With ``vntol=1e-10`` the second operating point of ``negres`` at ss/0 C, taken
at gmin 1e-14 to check that the bias does not move, no longer converged in
5000 Newton iterations. ngspice fell back to gmin and source stepping and then
to a transient operating point 42 mV away, so the bench withheld its figure,
and 14 of 40 mismatch samples failed the 2 mV pin check. Raising ``itl1`` to
100000 in every bench lets Newton converge directly. The figure is the same
as with the default ``vntol`` (2.042 Rm), and the run takes 10 s instead of 4 s.

Hysteresis sweep stalled with the tight vntol
---------------------------------------------
The up-and-down DC sweep already restarted from gmin stepping at many points
at 0 C. With ``vntol=1e-10`` it did so at most points, and tt/0 C ran past
28 minutes without finishing. A larger ``itl2`` (200 and 2000) did not help.
The bench now drives the amplifier input with a slow transient ramp, 2 mV/s
over 50 mV either side of the self-biased level, and reads the trip points on
the way up and down. All six points run in 5 s. The output's lag behind the
ramp reads as at most 0.03 mV of hysteresis (ss/0 C), against the 1 mV row.

Comparator output resting in the buffer's trip region
-----------------------------------------------------
With XIN equal to XOUT, as while the crystal starts or if it stops, the
comparator's balanced output rested inside the buffer's first trip region, and
VDDL drew up to 191 nW at ff/70 C (``benches/idle.sp``, schematic). Two bias
currents switched by the comparator's output now give it about +/-10 mV of
hysteresis, so with no swing the output rests at a rail: 29 nW at tt, 23 nW
at ss and 37 nW at ff on the extracted core (``idle``).

nMOS at L = 0.5 um lost start-up margin
---------------------------------------
The first plan for the VS window shortened the amplifier's nMOS to 0.5 um.
A fresh review of that plan measured a loss of start-up margin at ff/70 C and
at tt, because the short devices' output conductance rose. The nMOS stay at
L = 1 um, and the window is closed by the pMOS wells on IREF and a larger
amplifier current instead.

Pushing at ss/0 C
-----------------
The pushing row (at most 5 ppm between 0.55 and 0.65 V) is hardest at ss/0 C
and code 0, where the mirror has the least drop and the pins the least load.
Figures are from ``pushing`` at ss/0 C (``signoff sim``), the worst of codes
0, 32 and 63.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Pushing at ss/0 C
   * - pMOS wells on VDDO, 5/4 um mirror units, 6.25 nA (first cut, schematic)
     - no figure: the operating point fell back to a transient one; 7.9 ppm
       in a run without the buffer
   * - wells on IREF, six 10/8 um units (7.5 nA), oversized fixed load
       (schematic)
     - 4.80 ppm
   * - the same, fixed load re-centred, extracted core
     - 9.92 ppm
   * - pMOS dummies apart from the stack and tied to the well (extracted)
     - 6.60 ppm
   * - five units (6.25 nA), fixed load moved toward XIN (extracted)
     - 4.91 ppm, met

Re-centring the load took about 0.9 pF off each pin, which raised the
sensitivity to the amplifier's Gm. The extracted core was then worse than the
schematic because the amplifier's end dummies had their diffusions on VS, next
to a well on IREF: that junction is forward biased by VS - IREF, 316 mV at
0.55 V and 245 mV at 0.65 V, and its current, lost from VS into IREF, fell as
the rail rose, so Gm rose by 10.2 % between the rails instead of 4.3 % (scratch
runs of the extracted core with and without the dummies). The dummies now
stand apart with every terminal on IREF, behind their own well tap.

What remains comes from the mirror's drop, 92 mV at ss/0 C on 0.55 V, where a
weak-inversion output still loses a few per cent of its current, and from the
well's tracking of VDDO, which moves the pMOS gate-to-well capacitance on XIN
by about 19 fF. Fewer amplifier units lower both Gm and its change, and a
larger share of the fixed load on XIN lowers the weight of that capacitance.
The margin is 0.09 ppm; a cascode has no room under 0.55 V.

Comparator output too slow once drawn
-------------------------------------
With IBC at 2.5 nA the comparator's output swings at most 6 nA into its node.
The schematic carried an estimated 5 fF of wiring there and the clock ran
(duty 55.3 % at tt/25 C, ``oscillate`` on the schematic), but the extracted
node carries 56 fF of wiring, as the output runs along all four comparator
and buffer rows. Slewing from 0.02 to 1.1 V and back, the output could reach
neither rail, and its level crept up by charge balance until, after 19
cycles, it no longer crossed the buffer's trip and CLK stuck high (the same
run on the extracted core). Four mirror units now feed IBC, 5 nA, which
doubles every current of the comparator and the buffer and keeps the
comparator's +/-10 mV of hysteresis: the output swings rail to rail and the
duty is 51.6 % in a scratch run of the same deck with two more IBC units.
Shorter output wiring, with the output's devices at the spine end of each
row, would lower the current needed; it is not drawn yet.

Oscillate window drifting after the comparator's bias doubled
-------------------------------------------------------------
With the comparator and buffer at 5 nA, mean(XIN - XOUT) drifted 0.93 mV over
the tt/25 C window, 1.14 mV at ss/70 C and 1.17 mV at ff/0 C, against the
bench's 0.5 mV gate, so those points gave no frequency, duty or power
(``signoff sim ... oscillate`` on the extracted core; unjudged -32.4, -66.8 and
+1.1 ppm). It was first taken for comparator kickback. It was numerical again,
from the current tolerances this time: at every accepted time point ngspice
leaves an error of up to ``reltol`` times the largest device current plus
``abstol`` (1 pA by default), and on XIN, which the pseudo-resistor holds with
femtoamperes, those errors add up. In a scratch run of the pseudo-resistor
alone, driven by the recorded pin waveforms with the extracted core's
couplings, the chain carries about 10 fA into XIN, while the drift needed
about 1 pA.

Re-runs of the same 60-cycle macro transient at tt/25 C from one start state,
changing only the tolerances (scratch decks):

.. list-table::
   :header-rows: 1

   * - Options
     - mean(XIN - XOUT), cycles 20 to 56
   * - defaults (reltol 1e-3, abstol 1e-12)
     - +0.01 to +0.49 mV, linear
   * - ``abstol=1e-15``
     - -0.12 to +0.06 mV, still creeping
   * - ``reltol=1e-4``
     - -0.29 to -0.17 mV
   * - ``abstol=1e-15 reltol=1e-4``
     - -0.35 to -0.32 mV, +/-0.04 mV from point to point
   * - ``abstol=1e-15 reltol=1e-5``
     - -0.271 to -0.264 mV

With ``abstol=1e-15`` alone the whole ``oscillate`` bench still drifted
0.63 mV at tt/25 C. Every transient of the free-running macro (the probes and
the window, and the runs outside CI built on them) now runs with
``abstol=1e-15 reltol=1e-5``, in the same time.
The whole bench then drifts at most 0.31 mV over the window at the seven
points (ff/70 C; 0.02 mV at tt/25 C), and every point gives its figures
(``signoff sim ... oscillate`` on the extracted core, all corners): -33.3 ppm
at tt/25 C, from -68.6 to +4.6 ppm over the corners.

Fixed load not re-centred
-------------------------
The oscillate transient at tt/25 C and code 32 sits about 40 ppm below the
small-signal frequency of the pin admittance (``load``): -33.3 ppm against
+8.5 ppm (``signoff sim ... oscillate`` and ``load``). Re-centring code 32
within +/-20 ppm would take about 0.15 pF off the series load. That raises the
sensitivity to the pins' capacitance change with the rail, and the pushing row
at ss/0 C and code 0 fails. Each attempt is ``signoff sim`` of ``load`` (tt,
code 32) and ``pushing`` (ss/0 C), on the project for the committed load and
on a scratch copy for the others, with the extracted core and the schematic
banks and MIMs:

.. list-table::
   :header-rows: 1

   * - Fixed MIMs, XIN and XOUT (um square)
     - Small-signal offset at tt
     - Pushing at ss/0 C
   * - 20.5 and 23 (committed)
     - +8.5 ppm
     - 4.68 ppm
   * - 16.4 and 19.5
     - +53.3 ppm
     - 5.92 ppm
   * - 20.5 and 17.5
     - +53.3 ppm
     - 5.56 ppm
   * - 26 and 12
     - +73.3 ppm
     - 5.50 ppm
   * - 17 and 26
     - -0.7 ppm
     - 4.79 ppm

None of the splits tried moves the frequency up without raising pushing
past 5 ppm, and the one that lowers pushing also lowers the frequency; the pushing row is the specification's and the +/-20 ppm centre is
the trim plan's aim, so the load stays as it is and the item stays pending. A
smaller change of the pins' capacitance with the rail (the pMOS gate-to-well
capacitance on XIN, which follows VDDO through IREF) would free it.

Fault caught only as a run with no value
----------------------------------------
The planted pseudo-resistor fault (wells on VSS) first made ``negres`` print an
error line when the pins split by more than 2 mV. signoff voids a run with an
error, so the fault read as "no value" and not as a failing item, and the
faults check failed (CI). ``negres`` now prints ``split_mv`` every time,
judged by the project's row ``pin_split`` (at most 2 mV), and a split only
leaves its margin unprinted. With the fault, ``pin_split`` reads 2.40 mV at
tt/0 C (``signoff sim ... negres`` on a patched copy), and the next CI run's
faults check passed.
