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
   * - the committed core, fixed MIMs of 20.5 and 23 um (extracted)
     - 4.68 ppm, met

Re-centring the load took about 0.9 pF off each pin, which raised the
sensitivity to the amplifier's Gm. The extracted core was then worse than the
schematic while the amplifier's end dummies had their diffusions on VS, next to
the well on IREF, and Gm rose by 10.2 % between the rails instead of 4.3 %
(scratch runs of the extracted core with and without the dummies). That step
was put down to the junction current of those diffusions, which does not hold:
the amplifier's own source junctions, at nearly the same forward bias (307 mV),
carry about 2 pA (below), far too little to move Gm by 6 %. The old layout was
not run again, so the cause of that step is not known. The dummies now stand
apart with every terminal on IREF, behind their own well tap.

The committed core was measured at ss/0 C and code 0 in copies of the
``pushing`` deck as run by ``signoff sim ... pushing --corner ss_000C --at
temp=0`` (extracted core, schematic banks and fixed MIMs). The mirror's feed is
the sum of the five output units' drain currents into VS, and the well current
is the sum of the junction currents of the amplifier's pMOS, which flows from
VS into the well and out on IREF. The copy reads both from the devices and
gives the bench's own figure, 4.68 ppm at code 0.

.. list-table::
   :header-rows: 1

   * - Figure
     - VDDO 0.55 V
     - VDDO 0.65 V
   * - mirror feed to VS
     - 5.949 nA
     - 6.126 nA (+2.98 %)
   * - mirror drop, VDDO - VS
     - 91.6 mV
     - 163.1 mV
   * - IREF, the amplifier's well
     - 151 mV
     - 251 mV
   * - amplifier well current
     - 1.99 pA
     - 0.22 pA

The well current is 0.03 % of the feed and changes by 1.8 pA between the rails,
a hundredth of the feed's change of 177 pA, so it plays no part. Two mechanisms
set the figure. The mirror's outputs, with 92 mV across them at 0.55 V, still
gain current as that drop grows, so the feed rises 3.0 % with the rail and Gm
follows it. IREF follows the rail as well, which lowers the forward bias of the
amplifier's well and the pMOS capacitance on XIN with it. Further scratch runs
hold each at its 0.55 V value in turn, the feed by lowering the reference to
4.855 nA at 0.65 V and the well by driving the amplifier's pMOS bulk terminals
apart at 151 mV, and read the pins' admittance:

.. list-table::
   :header-rows: 1

   * - Held at its 0.55 V value
     - Change of C1
     - Change of Gm
     - Pushing at code 0
   * - nothing
     - -27.3 fF
     - +4.0 %
     - 4.90 ppm
   * - the feed
     - -30.2 fF
     - +0.9 %
     - 3.48 ppm
   * - the well
     - +3.4 fF
     - +3.6 %
     - 1.61 ppm
   * - both
     - +0.5 fF
     - +0.5 %
     - 0.37 ppm

The well's tracking of the rail gives 3.1 to 3.3 ppm and the mirror's feed 1.2
to 1.4 ppm. These runs read the currents through zero-volt sources, which move
only the solver's path, and their figure at the bench's conditions is 4.82 to
4.90 ppm against 4.68 ppm, because the pins' split at the operating point lands
0.1 to 0.24 mV elsewhere, inside ngspice's default ``reltol`` of 1e-3. They
compare with each other, and the row's margin of 0.32 ppm is only about 1.5
times that spread. A cascode has no room under 0.55 V. The row now has more
margin from a smaller pMOS gate area in the amplifier (see "Pushing through the
amplifier's pMOS gate area" below).

Pushing through the amplifier's pMOS gate area
----------------------------------------------
The committed core of 25/1 um pMOS fingers gave 4.68 ppm at ss/0 C, 4.28 ppm
at tt/0 C and 4.22 ppm at ff/70 C, all at code 0 (``signoff sim ... pushing``,
extracted). The aim was at most 4 ppm at every corner, to leave room in the row
for moving the fixed load. Scratch copies of the bench on the same extracted
netlist, with the amplifier's pMOS wells held by a fixed source at their value
on 0.55 V, show that the wells' tracking of the rail sets most of the figure
at every corner, and not only at ss/0 C:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pushing, code 0
     - Wells held
   * - ss/0 C
     - 4.68 ppm
     - 1.47 ppm
   * - tt/0 C
     - 4.28 ppm
     - 1.02 ppm
   * - ff/0 C
     - 3.19 ppm
     - 0.92 ppm
   * - ff/70 C
     - 4.22 ppm
     - 0.60 ppm

Holding the wells at a fixed 307 mV below VS instead (an ideal source, the
forward bias of ss/0 C) gave 1.41 ppm at ss/0 C, but the start-up margin fell
to -2.2 Rm at tt/70 C and ff/70 C. With that forward bias the hot pMOS conduct
6.25 nA with almost no drain voltage. A real well bias that follows VS would
also need its own current and a sink, and was not tried.

The pMOS gate area was cut instead, which lowers both the capacitance that the
well moves on XIN and the gate voltage the stack needs. Shorter fingers also
lower VS at every corner, which helps ss/0 C, where the mirror's drop is
smallest, but hurts ff/70 C. There VS sits only about 70 mV above XIN, so the
pMOS source-drain voltage at the bias point is about two thermal voltages,
and below 0.6 um it falls further and the figure at ff/70 C rises steeply.
Attempts, worst of codes 0, 32 and 63, in scratch copies of ``pushing``,
``negres`` and ``load`` with the amplifier's pMOS edited in the extracted
netlist (the wiring of the old drawing), except the last row:

.. list-table::
   :header-rows: 1

   * - pMOS fingers (um)
     - ss/0 C
     - tt/0 C
     - ff/70 C
     - Least margin
     - Small-signal offset at tt
   * - 25/1 (before)
     - 4.68 ppm
     - 4.28 ppm
     - 4.22 ppm
     - 3.07 Rm
     - +8.5 ppm
   * - 25/0.5
     - 3.70 ppm
     - 3.09 ppm
     - 24.0 ppm
     - 1.07 Rm
     - not run
   * - 12.5/1
     - 5.21 ppm
     - 2.82 ppm
     - 2.31 ppm
     - 3.11 Rm
     - not run
   * - 12.5/0.75
     - 4.13 ppm
     - 2.78 ppm
     - 2.82 ppm
     - 3.12 Rm
     - +23.6 ppm
   * - 12.5/0.5
     - 3.38 ppm
     - 2.54 ppm
     - 9.60 ppm
     - 2.44 Rm
     - not run
   * - 10/0.5
     - 3.25 ppm
     - 2.44 ppm
     - 7.06 ppm
     - 2.75 Rm
     - +28.6 ppm
   * - 12/0.7
     - 4.61 ppm
     - 3.46 ppm
     - 2.99 ppm
     - 3.13 Rm
     - +24.6 ppm
   * - 10/0.7
     - 3.99 ppm
     - 2.63 ppm
     - 2.45 ppm
     - 3.13 Rm
     - +26.1 ppm
   * - 8/0.6
     - 3.97 ppm
     - 2.35 ppm
     - 2.59 ppm
     - 3.13 Rm
     - +28.7 ppm
   * - 11/0.6
     - 3.76 ppm
     - 2.59 ppm
     - 3.60 ppm
     - 3.13 Rm
     - +26.6 ppm
   * - 10/0.6
     - 3.66 ppm
     - 2.43 ppm
     - 3.24 ppm
     - 3.13 Rm
     - +27.3 ppm
   * - 10/0.6, drawn and extracted (``signoff sim``)
     - 3.68 ppm
     - 3.30 ppm
     - 3.09 ppm
     - 3.14 Rm
     - +30.4 ppm

The margin column is the least ``negres`` figure of ss/0 C, ss/70 C and ff/70 C
on 0.55 V and tt/70 C on 0.6 V. Two more tries missed. Wider nMOS (20/1 um
fingers, with 12.5/0.75 um pMOS) gave 3.21, 2.20 and 2.67 ppm, but only by
adding pin capacitance that does not follow the rail: the small-signal offset
fell to -3.5 ppm, a move of the fixed load would take that capacitance back,
and the margin at ss/70 C fell to 2.81 Rm. Three or four outer pMOS fingers
instead of two, with the 10/0.6 um fingers drawn, lowered VS by 8 to 13 mV and
gave 3.47 and 3.53 ppm at ss/0 C but 4.06 and 4.97 ppm at ff/70 C. The
figure is not smooth in the size (12/0.7 um is worse than 12.5/0.75 and
10/0.7 um), although it is not the solver's noise: 12/0.7 and 10/0.6 um read
the same with ``reltol=1e-5`` at five of the six points (at ss/0 C the
operating point failed with it). The scratch copy of 10/0.6 um also reads
0.9 ppm lower at tt/0 C than the drawn core, so only the drawn core's figures
stand.

The 10/0.6 um fingers (pMOS 20 + 60 um) are drawn. At ss/0 C and code 0 they
move the balance between the two mechanisms (scratch copies of ``pushing``
reading the output units and, for C1, ``load`` at code 32 on both rails):

.. list-table::
   :header-rows: 1

   * - Figure at ss/0 C
     - 25/1 um
     - 10/0.6 um
   * - mirror drop, 0.55 V and 0.65 V
     - 91.6 and 163.1 mV
     - 83.4 and 155.7 mV
   * - mirror feed, 0.55 V and 0.65 V
     - 5.949 and 6.126 nA (+2.98 %)
     - 5.906 and 6.117 nA (+3.58 %)
   * - change of C1 between the rails, code 32
     - -19.6 fF
     - -3.2 fF
   * - pushing with the wells held
     - 1.47 ppm
     - 2.14 ppm
   * - pushing
     - 4.68 ppm
     - 3.68 ppm

The mirror's drop at ss/0 C fell by 8 mV, so the feed's share of the figure
grew, while the wells' share fell from about 3.2 to 1.5 ppm. The mirror's
drop was not raised. More forward body bias and wider pMOS both lower VS at
ff/70 C as well, where the shorter fingers already leave the least room, and
a diode whose drain sits at the outputs' drop sets the feed's level on
0.55 V but not its change with the rail. At ff/70 C the hysteresis bench's gain
fell from 11.4 to 8.7 (scratch copy of ``hysteresis`` on the old netlist, and
``signoff sim ... hysteresis``) with Gm at 325 and 320 nS.

The drawn core, every figure from ``signoff sim`` on the extracted core:

.. list-table::
   :header-rows: 1

   * - Bench
     - Points
     - Figure
   * - ``pushing``
     - tt, ss and ff at 0 and 70 C
     - 3.30, 1.44, 3.68, 1.31, 2.23 and 3.09 ppm; worst 3.68 ppm (ss/0 C)
   * - ``negres``
     - tt at 0, 25 and 70 C
     - 4.49, 4.20 and 3.59 Rm
   * - ``negres``
     - every corner on 0.55 V, 0 and 70 C
     - 3.14 Rm worst (ss/70 C)
   * - ``negres``, 40 samples
     - every corner on 0.55 V, 0 and 70 C
     - 3.49 Rm worst at ss/0 C, 3.01 Rm worst of all (ss/70 C)
   * - ``hysteresis``
     - every corner, 0 and 70 C
     - 0.026 mV worst (ss/0 C)
   * - ``startup``
     - every corner, 0 and 70 C
     - 1.78 ms worst (ss/0 C)
   * - ``load``
     - tt/25 C, code 32
     - +30.4 ppm (C1 3.607 pF, C2 2.926 pF)
   * - ``oscillate``
     - tt/25 C, code 32
     - -12.4 ppm, duty 52.4 %, 89.8 nW
   * - ``model``
     - tt/25 C
     - -31.4 ppm steady at code 32, trim range +81.1 and -87.1 ppm,
       trimmed error 3.04 ppm

The clock at code 32 rose by 21 ppm at tt/25 C (from -33.3 ppm), because
XIN lost about 0.28 pF of gate capacitance (C1 3.886 pF before, ``load``). The
model was run at tt/25 C only, and the other corners of the trim rows were not
run again. ``signoff run
signoff/frisk_core.toml`` passes DRC, LVS and the layout fault.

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

Comparator output and buffer redrawn for power and duty
-------------------------------------------------------
With IBC at 5 nA the macro drew 89.5 nW at tt/25 C (79.7 nW from VDDL) and
144.4 nW at ff/70 C, and the duty at ss/0 C reached 58.1 % (design review,
findings 27 and 28). The comparator's output pair and buffer stage 1 now sit
side by side at the spine end of the comparator rows, with CMP's lane beside
the rows and its track lowest beside a supply track; stage 1's output st1
takes the lane down to the buffer rows. IBC is back to two mirror units,
2.5 nA, and the buffer's bias finger back to L = 2 um, a tenth of IBC.

Every figure below is the new ``duty`` bench (the drawn core at code 32, the
pins forced through 100 kohm by antiphase sines, XOUT's 1.3 times XIN's, at
87 and 192 mV) unless another run is named; the power is that bench's VDDL
alone, at 87 mV. Attempts marked scratch are the same deck with the
extracted netlist edited (a device's multiplier, or a 0 V meter on each VDDL
device). On the core as it was, the bench gives 55.9 and 58.4 % at ss/0 C
(``oscillate``: 58.1 % at 192 mV).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Duty, 87 / 192 mV, over the six points
     - VDDL power (tt 0 C, ss 0 C, ff 70 C)
   * - IBC 2.5 nA, output pair and stage 1 side by side (CMP wiring 36 to
       16.5 fF), buffer unchanged
     - 48.3 to 59.2 %; ss 0 C 55.6 / 59.2 %
     - 57.7, 39.4, 108.5 nW
   * - buffer limits tapered from 80, 160, 330 and 800 nA to about 40, 64,
       110 and 400 nA, stage-1 pull-up 0.42/1.7 um
     - 44.1 to 55.0 %
     - 51.6, 37.3, 92.5 nW (``oscillate``: 63.2 nW at tt 25 C, 101.4 nW
       at ff 70 C)
   * - comparator's output mirrors at gain 1 (scratch)
     - 78.7 to 83.5 % at tt: the hysteresis currents no longer balance
     - higher, 69 nW at tt 25 C
   * - keeper 3 times, stage-4 or stage-3 limit lower, stage-1 pull-up or
       limit doubled (scratch, tt 25 C)
     - within 2 % of the row above
     - 61 to 67 nW at tt 25 C, none lower
   * - upper branch at gain 1 and the pull-up at gain 2 (MN4 one finger,
       MP5 two, MNU one)
     - within 1.4 % of the row above
     - 1.8 nA less at tt 25 C (scratch), the upper diode's share halved
   * - the buffer's switching devices by the spine, the comparator's input
       pair beside its output devices, left and right tracks apart (wiring
       of st1, st2, st3 and CLK 31, 20, 22, 17 to 21, 12, 12, 11 fF; left
       and right 42 and 39 to 32 and 26 fF)
     - 41.2 to 50.5 %, low at 70 C
     - 40.6, 30.0, 70.6 nW
   * - stage-1 pull-up 0.42/0.5 um under a 1/0.35 um head from the buffer's
       pMOS bias, so both sides are starved
     - 43.2 to 52.8 %
     - 41.8, 30.7, 74.6 nW
   * - with the buffer's bias halved (scratch)
     - 41.0 to 51.6 %
     - 1.2 nA less at tt 25 C
   * - the head at 0.5, 0.4 um
     - 49.3 to 57.7 %, 45.7 to 55.2 %
     - unchanged
   * - the head at 0.45 um and the hysteresis feed MPU at 3 um
     - 45.7 to 55.3 %: 52.5 to 55.3 % at 0 C, 45.7 to 50.9 % at 70 C
     - 41.8, 30.8, 71.8 nW
   * - the same, 16 fixed-seed mismatch samples at every point (``signoff
       sim ... duty --samples 16``)
     - 27.1 to 68.7 %, 20 of 192 outside 40-60 %; one sample lay at 27 to
       37 % everywhere: its 40 nA limit fell below the head, which handed
       the trip to the pull-up and raised it to about 1.35 V
     - (stage 1's DC trip over 12 seeds, schematic, tt: 0.47 to 1.06 V)
   * - limit back to 24 fingers (80 nA, three times the head), pull-down
       0.42/1 um, head 1/0.35 um
     - 48.3 to 57.3 %; over the samples 33.9 to 75.0 %, 25 of 192 outside
     - 44.0, 32.1, 76.1 nW (stage 1's DC trip over 12 seeds: 0.51 to
       0.54 V)
   * - the same with MPU at 3.5 um (committed, see below)
     - 49.4 to 57.6 %; over the samples 40.8 to 62.1 %, 5 of 192 outside,
       all of them one sample at 0 C (60.4 to 62.1 %)
     - 43.6, 32.0, 76.3 nW
   * - head two fingers and limit 32 (scratch)
     - 45.9 to 55.5 %; the two worst samples at ss 0 C 41.3 and 72.9 %
       (41.8 and 75.0 % committed)
     - 46.7, 33.2, 86.5 nW

Under mismatch the comparator's own delays set the spread once the trip was
tight: with MPU at 3 um the worst sample at ss/0 C rose in 9.1 us and fell
in 14.3 us after the inputs crossed, so CMP was high 67 % of the time at
half rail, which no stage-1 trip can undo. MPU at 3.5 um narrowed the
spread to 40.8 to 62.1 %. A head half as strong again (scratch) moves the
nominal duty 2 % down but the high sample only 0.8 %, and the lowest
samples (40.8 %) would fall below 40 %. At 2.5 nA the comparator's mirror nodes and its
output slew take about 10 us of the 30.5 us period, and a mirror or
hysteresis current off by tens of percent moves an edge by microseconds.
The duty row under mismatch (``duty_mismatch``) stays pending.

The final ``oscillate`` run (extracted core, every point) gives 55.1 nW at
tt/25 C (8.3 nW from VDDO, 46.8 nW from VDDL), 39.3 to 87.3 nW over the
corners (87.3 nW at ff/70 C), and duty 52.9 to 56.9 %, against 89.5 nW,
144.4 nW and 49.9 to 58.1 % before; the steady amplitudes stay 87.2 to
192.2 mV, the amplitudes of the ``duty`` bench. The aims of 45 nW at tt/25 C,
75 nW at every corner and 50 +/- 3 % are missed: the comparator's tail,
upper branch and output pair draw about 12 nA at tt/25 C whatever the wiring,
and the buffer's heads about 10 nA, mostly the charge of its nodes.

The meters showed where the power went (tt/25 C, before the upper branch
changed): the comparator 14.9 nA (upper diode 5.3, pull-up 4.5, tail 3.9),
the buffer 15.6 nA (stage-1 pull-up 4.5, stage-4 head 3.5, stage-2 head 3.4,
stage-3 pull-up 2.5, biases 1.3). The pull-up's share is the output pair
conducting together while the sine's difference sits inside about +/-70 mV,
and the heads' share is mostly the charge of st2, st3 and CLK, which is why
shorter tracks and not smaller limits lowered it. The comparator's edges
stay slow: CMP takes about 5 us between 20 and 80 % of the rail, so its duty
at a fixed threshold moves about 10 % per 0.15 of the rail, and the
remaining spread is the stage-1 trip's temperature drift (the nMOS carrying
the head's current) plus an amplitude term at 70 C, where the 192 mV drive
takes both pins below ground. Faster edges need more output current than
2.5 nA gives, or a smaller load than the output pair's and stage 1's gates.

The hysteresis changed with the upper branch: the schematic comparator and
buffer with a slow differential ramp about 0.2 V (scratch deck) gave
+6.4/-10.9 mV at tt 25 C and +3.5/-11.8 mV at ff 70 C, against
+8.2/-11.2 and +6.1/-11.5 mV at 5 nA before. MPU at 3 um gives
+10.5/-10.9 mV at tt, +12.6/-10.1 mV at ss 0 C and +7.9/-11.8 mV at ff
70 C, but with it the ``oscillate`` window's release at tt/0 C found no
operating point (Newton, gmin and source stepping all failed, even at
``itl1`` 100000, and the bench refuses the transient fallback); from the
same state 2.5, 3.5 and 4 um converge. MPU is 3.5 um: +8.2/-10.9 mV at tt,
+10.5/-10.2 mV at ss 0 C and +5.4/-11.9 mV at ff 70 C, as at 5 nA before.
A wider MPU lowered the rising trip instead (a narrow-width bin), and a
wider MNU moves only the falling trip.

Duty under mismatch
-------------------
With the redrawn comparator and buffer and the amplifier's 10/0.6 um pMOS
together, the ``duty`` bench (its amplitudes now 88 and 206 mV, the smallest
and largest steady XIN amplitudes of ``oscillate`` over the seven points)
gives 46.1 to 56.3 % without mismatch at every corner, 0 and 70 C, and 43.1 to
80.2 % over 16 fixed-seed samples (``signoff sim ... duty``, extracted). One
sample at tt/0 C has no clock at either amplitude: CMP falls only from 1.79 to
0.69 V in the half period and turns back, and buffer stage 1 trips at about
0.52 V, so CLK stays high (a copy of that sample's deck with the nodes
written out). The CI runs since give 40.9 to 86.5 % over the 16 samples,
and sample 2 without a clock at 88 mV at tt/0 C and ss/0 C but at 64.7 and
86.5 % at 206 mV (clean-clone CI, ``duty``). At ff/0 C, 48 samples give 41.8
to 80.2 %; a scratch copy with the amplifier's 25/1 um pMOS back gives 46.8
to 64.3 % on the same seeds.
The two extractions order the devices differently, so each sample draws
other values for the comparator, and whether the amplifier or the draw order
makes the difference was not separated.

To see which devices set the spread, each comparator, buffer and IBC device
of the nominal ff/0 C deck was given a gate offset of three sigma of its
threshold (the kit's mismatch coefficient over the root of its area), one at
a time and both ways (scratch copies of ``duty``, extracted). The largest
moves of the duty at 88 mV, from 56.3 %:

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - 3 sigma
     - Duty
   * - comparator upper diode MP4
     - 2/4 pMOS
     - 6.2 mV
     - 52.1 and 60.4 %
   * - comparator bias MNP (IBC to pbias)
     - 2/2 lvt nMOS
     - 8.2 mV
     - 54.5 and 60.3 %
   * - right mirror MN2 and MN4
     - 2.5/2.5 nMOS
     - 4.0 mV
     - 52.4 to 59.8 %
   * - left mirror MN1
     - 4/4 nMOS
     - 2.5 mV
     - 53.5 and 59.3 %
   * - pull-up MP5
     - 2 x 2/4 pMOS
     - 4.4 mV
     - 53.4 and 59.2 %
   * - buffer bias diode MNBD
     - 4 x 0.42/0.15 nMOS
     - 20.1 mV
     - 53.5 and 58.1 %

Each moves the duty 2 to 4 % at three sigma, and their sum in quadrature
gives about 3.5 % of sigma, as the samples show; the clockless sample is a
tail beyond that. The comparator's mirrors, at 2.5 nA, set the edges: a
two-fold cut of the spread needs four times their area, which slows their
nodes further, or more current, which the power aim forbids. No change was
made; ``duty_mismatch`` stays pending with these figures.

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

Oscillate bench time
--------------------
Each oscillate point ran 184 cycles at T/3000 with ``abstol=1e-15
reltol=1e-5``: four probes of 72 cycles in all, which only set the start
state, then the window with its 10 settling cycles (112). The slowest point
set CI's wall time. The window costs about 8 s a cycle at tt/25 C, nearly all
of it in device evaluation at about three Newton iterations a time point, so
only the probes and the release were left to speed up. At ss/0 C three more
operating points cost 4.5 min each: on the release states at and above the
zero-growth amplitude (one growth probe, one level probe and the window),
Newton used all of its 100000 iterations (``itl1``) before dynamic gmin
stepping converged.

The probes now run at T/600 with ``reltol=1e-4`` (``abstol`` stays 1e-15), and
every release takes ``itl1=2000``, after which gmin stepping starts. At
ss/0 C the window's release then reaches the same operating point in every
printed node, and its first cycle is the same sample for sample (scratch runs
of the bench's window deck, extracted core, 295 s against 10 s). At tt/25 C the
probes' growth rates moved from 1.217 and 0.206 % to 1.209 and 0.203 % per 100
cycles, and the start amplitude stayed at 155.9 mV. The window keeps T/3000,
the tight tolerances, its 10 settling cycles, its 100 measured cycles and its
drift gates.

Fewer settling cycles do not work. The clock period settles over about 15
cycles after the release (+586 ppm in cycle 4, -13 ppm in cycle 8, -32.4 ppm in
cycle 13, against -33.2 ppm at the end of the committed bench's tt/25 C
window), so with 4 settling cycles the tt/25 C frequency read 2.7 ppm high.

Each attempt is ``signoff sim ... oscillate`` on the extracted core, with at
most five runs at once on the eight shared cores; wall time is from the first
deck to the last log of the point:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Point
     - Wall time
     - Frequency
     - Duty
     - Split drift
     - Growth
   * - committed bench
     - tt/25 C
     - 25.0 min
     - -33.33 ppm
     - 54.32 %
     - 0.017 mV
     - 0.043 %
   * - probes at T/600 and ``reltol=1e-4``, 4 settling cycles
     - tt/25 C
     - 17.5 min
     - -30.65 ppm
     - 54.31 %
     - 0.053 mV
     - 0.048 %
   * - the same
     - ss/0 C
     - 32.4 min, 13.5 of them in three operating points
     - -65.49 ppm
     - 58.12 %
     - 0.229 mV
     - -0.099 %
   * - probes at T/600 and ``reltol=1e-4``, ``itl1=2000``, 10 settling cycles
     - tt/25 C
     - 20.2 min
     - -33.27 ppm
     - 54.31 %
     - 0.018 mV
     - 0.044 %
   * - the same
     - ss/0 C
     - 20.3 min
     - -67.63 ppm
     - 58.13 %
     - 0.087 mV
     - -0.114 %

The last bench then ran at all seven points (``signoff sim ... oscillate -j 4``,
extracted core, beside the halved-step and envelope runs), in 40 min for the
seven:

.. list-table::
   :header-rows: 1

   * - Point
     - Wall time
     - Frequency
     - Duty
     - Split drift
     - Growth
   * - tt/25 C
     - 18.4 min
     - -33.27 ppm
     - 54.31 %
     - 0.018 mV
     - 0.044 %
   * - tt/0 C
     - 19.2 min
     - -32.49 ppm
     - 55.62 %
     - 0.012 mV
     - 0.027 %
   * - tt/70 C
     - 18.8 min
     - -34.47 ppm
     - 51.93 %
     - -0.025 mV
     - 0.047 %
   * - ss/0 C
     - 18.3 min
     - -67.63 ppm
     - 58.13 %
     - 0.087 mV
     - -0.114 %
   * - ss/70 C
     - 20.4 min
     - -68.53 ppm
     - 54.70 %
     - 0.025 mV
     - 0.000 %
   * - ff/0 C
     - 21.2 min
     - -0.26 ppm
     - 53.80 %
     - -0.005 mV
     - 0.110 %
   * - ff/70 C
     - 20.0 min
     - +4.67 ppm
     - 49.91 %
     - 0.306 mV
     - 0.215 %

At tt/25 C the frequency moved by 0.07 ppm and the duty by 0.006 % from the
committed bench's run above. At the other six points the committed bench gave
-32.5, -34.6, -67.7, -68.6, -0.4 and +4.6 ppm and 58.1 % at ss/0 C (its
``signoff sim ... oscillate`` run at every point, extracted core, to 0.1), so
the frequency moved by at most 0.14 ppm there.

The run with the step halved and the window doubled, from the same start
(``make step-halved``'s bench: T/6000, 200 cycles, ``signoff sim`` at tt/25 C,
extracted core), gives -33.05 ppm and 54.31 % duty: 0.22 ppm above the bench's
-33.27 ppm with the same duty, the window drifting -0.007 mV. Before the change
the same pair stood 0.21 ppm apart. That run took 61 min. On the core with
the redrawn comparator and the 10/0.6 um amplifier pMOS it reads -10.82 ppm
and 51.79 % against the CI run's -10.98 ppm and 51.79 %, 0.16 ppm apart.

CI time
-------
The faster probes took the slowest oscillate point from about 50 to 21 min,
but ``make check`` on a clean clone with an empty HOME took 3429 s (57 min on
8 cores), against the 53 min before and the 35 min aimed at. signoff runs
every (bench, point) of a configuration in one pool, queued in the order of
the locked rows. The seven oscillate points start together after the
mismatch samples, the model's six points wait for a free core, and the
agreement bench (its own oscillate transient, 20 min, then the model at
tt/25 C, 5 min) starts only when the oscillate points end, so the rows took
2579 s. The faults then took 838 s, most of it the bank fault's six model
runs (about 10 min each, in parallel). The path left to shorten is the
agreement's transient and the model's second characterisation at 25 C; this
change did not attempt it.

The simulations themselves were slow because of the netlist's size, not its
settings. Magic writes every finger as its own device, 277 in the core (120 of
them the buffer's 0.42/0.15 um footers), and each bank had 63 unit MIMs with
their switches. The benches now simulate Magic's netlist with parallel fingers
merged (``m`` for the current, ``mult`` for the mismatch, junctions averaged;
65 devices, which signoff's netgen matches to the schematic) and a bank with
one multiplied instance per bit. A five-cycle window at tt/25 C went from
36.4 s to 7.7 s, with XIN within 0.3 uV and the periods within 0.003 ppm of
the old netlist's. With ``signoff sim`` on one core the tt/25 C oscillate
point took 200 s instead of 1050 s (-33.34 ppm, 89.50 nW) and a model point
118 s instead of about 460 s (tt/0 C: trim_up 78.51 ppm, trimmed_error 10.06
ppm, against 78.7 and 10.1); the bank fault still fails trim_monotonic there
(-2.58 ppm).
With the redrawn comparator and the 10/0.6 um amplifier pMOS as well,
``make check`` on a clean clone with an empty HOME took 948 s (16 min): the
rows 662 s and the faults 269 s. After the trim table was refitted, the last
clean-clone run took 918 s (rows 641 s, faults 256 s), and the last one,
with the same figures, 817 s (rows 577 s, faults 224 s).

The window against the steady state
-----------------------------------
The long run that was to compare the window with one 1000 cycles later
(ten hours) was replaced by two windows released 3 % apart in amplitude
(``make window-later``, 38 min on one core, tt/25 C, extracted core). The
oscillate window gives -33.27 ppm at 158.8 mV with its envelope growing
0.044 % over the 100 cycles; the higher window gives -37.98 ppm at 164.2 mV,
shrinking 0.050 %. The frequency falls 0.87 ppm per mV of amplitude, and the
growth reaches zero at 161.4 mV, so the steady clock lies about 2.2 ppm below
the window's figure. With a factor of two for the straight-line interpolation
the bound is 4.4 ppm, not the 1 ppm that was aimed at. The two probes' straight
line stops short of the zero-growth point because the growth flattens as the
amplitude rises. A third probe at the secant's estimate would close it but
moves every clock figure by about -2 ppm, so it is left for the next design
work, and the bound stands beside the clock rows.

On the core with the redrawn comparator and the 10/0.6 um amplifier pMOS the
same run took 11 min: -10.98 ppm at 168.3 mV growing 0.064 %, and -15.90 ppm
at 174.0 mV shrinking 0.029 %. The clock falls 1.45 ppm per per cent of
amplitude and the growth reaches zero 3.9 mV above the window, so the steady
clock lies about 3.4 ppm below the window's figure, with a bound of 6.8 ppm.

Large-signal pins in the model
------------------------------
The first model took the macro's small-signal pin admittance at code 32, with
the amplifier's transconductance lowered to the sustaining value. It put the
tt/25 C clock at +8.5 ppm, against -33.3 ppm from the oscillate transient (both
on the extracted core). Near the steady swing XOUT rises past VS at its peaks,
where the amplifier's pMOS conducts backwards, and the input devices' gate
capacitance rises toward Cox at XIN's peaks. Both load the pins with the
amplitude, and the frequency falls by about 0.9 ppm per mV (``make
window-later``), which small-signal admittances cannot show. (The review
of the model and trim later put most of it in XOUT's trough at VSS, where
MN0 enters triode: design review, finding 32.)

The second attempt forced both pins with sines and fitted Y11 and Y21 to their
fundamental currents, iterating the pin ratio that a two-terminal crystal
imposes. The ratio iteration diverged at 170 mV (tt/25 C), because the
clipping at XOUT follows XOUT's own swing, which that split assigns to Y21.
The forced operating point also needed gmin 1e-12.

The model now emulates the crystal's current. XIN is driven by a sine about a
level, whose envelope rises over the first cycle, and the current that the
source gives XIN is drawn out of XOUT by a current-controlled source, so XOUT
finds its own swing and mean. The level is set where XOUT's mean equals XIN's,
as the symmetric pseudo-resistor requires (two or three runs, interpolated),
and swings run at amplitudes that bracket the steady one at codes 0, 32 and
63, so no code reads them extrapolated. At each swing Y11 and Y21 are fitted
with Y12 and Y22 small-signal, and each code adds its banks' capacitance.
Holding XOUT by ``.ic`` too stalled the operating point at ss/0 C (14 min at
``itl1`` 100000, a transient operating point at 2000), so only VS is held; XOUT
settles within 10 cycles to the same swing (scratch run, tt/25 C).

The emulation's margin reads high. At tt/25 C its large-signal margin falls to
one at about 173 mV, while the envelope of the transient stops growing at
161.4 mV. The source also gives XIN, and XOUT receives, the harmonics of the
macro's nonlinear currents, which a crystal's motional branch does not carry.
A resonant filter of Q = 10 in the copied current removed them, moved the
frequency by +2.7 ppm and the margin by -0.08 at 156 mV (scratch run, tt/25
C), and needed twice the cycles, so it explains little of the bias and is not
used. The agreement bench then compared the model with the transient at the
window's own XIN fundamental; it now compares the model at its own steady
amplitude (design review, finding 34), and XOUT's mean is held through an
inductor (Emulation with the loop, below).

Model pushing at ss/0 C
-----------------------
The model's pushing takes the small-signal pins at 0.55 and 0.65 V. At
ss/0 C a deck with five rails, each operating point started from the last,
hung, and a deck with the two rails failed: the AC run's own operating point
at 0.65 V fell through gmin and source stepping to a transient one, and the
pins split by 3.5 mV there. A fresh operating point at 0.6 V ran Newton past
5 min at ``itl1`` 100000. Each
rail is now a deck of its own with ``itl1`` 2000, and a rail that still fails
leaves the model's pushing out with a note, since no row reads it (the
pushing row is judged by ``pushing``). In the CI run every corner gave it.

Trim range compressed by the swing
----------------------------------
The steady swing grows as the code falls, because the load's critical
transconductance falls, and the frequency falls with the swing. Both move the
clock against the trim, so the range about code 32 is smaller than the banks'
capacitance alone would give: at tt/25 C the model's steady swing is 226 mV
at code 0, 174 mV at code 32 and 147 mV at code 63. Plain transients at codes
0, 32 and 63 (tt/25 C, T/1000, released near those swings, 170 cycles, pins
not balanced) gave +66.3, -42.6 and -135.7 ppm at 224, 170 and 144 mV: +109 and
-93 ppm about code 32, against about +150 and -110 ppm for the capacitance
alone.

Larger bank units raise the range but lower the load at code 0, where pushing
is worst (design failures, Pushing at ss/0 C). Each attempt is a scratch copy
with the units and fixed MIMs changed, ``pushing`` at ss/0 C and ``model`` at
ff/0 C (MIM low, the least range), schematic banks on the extracted core:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Pushing at ss/0 C
     - Range at ff/0 C
   * - units 3.95 um (33 fF), fixed 20.5 and 23 um (committed)
     - 4.68 ppm
     - +62.8 and -71.8 ppm
   * - units 4.7 um, fixed 14.6 and 17.9 um (code 32 load kept)
     - 6.53 ppm
     - +68.0 and -99.7 ppm, one step of -0.17 ppm
   * - units 4.3 um, fixed 18.0 and 20.8 um (code 32 load kept)
     - 5.42 ppm
     - +68.3 and -83.9 ppm
   * - units 4.7 um, fixed 20.5 and 23 um (clock moved down)
     - 4.68 ppm
     - +86.8 and -96.3 ppm

Larger units move the range down more than they widen it: with the load at
code 32 kept, code 0 carries less and swings higher, so its clock falls
further. No size meets the trim range at ff and pushing at ss/0 C together, so
``trim_up`` and ``trim_down`` stay pending until the pushing margin is raised
and the swing's hold on the frequency is reduced (an amplitude limit below the
point where XOUT reaches VS).

Trimmed error and the macro's own drift
---------------------------------------
The procedure's fit itself recovers a crystal exactly when the load table
matches (pytest), and the code it picks is the nearest one. What the model
shows missing is reach and drift. The first load table assumed 33.2 fF per pin
and step; the model's effective load steps only 7 to 13 fF per code, so the
table was refitted as a cubic to the typical model at 25 C. Each attempt is
the model bench's saved pins at every row point (``signoff sim ... model``,
schematic banks on the extracted core), trimmed at 25 C and kept at the row's
temperature, Lm from -80 to +80 ppm in 1 ppm steps; the figure in brackets
trims and reads at 25 C, so it holds no drift:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst error
     - tt, 25 C only
   * - capacitive table, codes 16 and 48
     - 38.4 ppm (ff/70 C)
     - 14.9 ppm
   * - cubic table, codes 16 and 48 (committed)
     - 55.4 ppm (ff/70 C)
     - 10.4 ppm
   * - cubic table, codes 8 and 40
     - 55.4 ppm (ff/70 C)
     - 10.4 ppm

At 25 C the error is reach: the model's clock sits at -50 ppm at code 32 (tt)
and code 0 lifts it by only 80 ppm, so a crystal with Lm +80 ppm ends 10 ppm
low at code 0, and at ss 18 ppm low. Between 25 C and 70 C the model's steady
swing falls by about a third, and the clock at the low codes moves by up to
+21 ppm at tt and more at ff, which no choice of code at 25 C can follow. Both
come from the swing's hold on the frequency (above), so ``trimmed_error``
stays pending with them.

With the amplifier's 10/0.6 um pMOS and the redrawn comparator the clock at
code 32 sits at -31 ppm in the model's steady state (tt/25 C), and the
effective load's shape changed by up to 29 fF at code 0 against code 32. The
cubic was fitted again (``trim.fit_load`` of the model's 25 C pins at tt, CI
run of the redrawn core). On the same pins the worst error went from 38.1 to
38.6 ppm (ff/70 C) and at tt/0 C from 7.5 to 9.6 ppm (``signoff sim ...
model``): the old table's wrong shape happened to lean against the drift.
The refitted table stands, since it is the one the typical macro has at
25 C.

The model then emulated swings at codes 0 and 63 too, and the effective load
of the typical macro at 25 C changed shape again: its step grew from 6.1 to
11.6 fF a code near code 0. The cubic was fitted once more (``trim.fit_load``
of the model's 25 C pins at tt, ``signoff sim ... model``). On the same pins
the worst error went from 26.1 to 27.1 ppm at ff/70 C, and from 22.0 to 15.4
ppm at tt/70 C, 20.5 to 8.7 ppm at ss/0 C and 11.1 to 5.2 ppm at tt/0 C; at
25 C alone it is at most 3.2 ppm (ss).

Detector gate at the release
----------------------------
The amplitude loop's detector gate DET is coupled to XIN by a 0.8 pF MIM and
held at the reference's level only through a back-to-back pMOS pair (then
0.42/4 um), so it kept whatever level the release gave it for far longer
than any run. The
first oscillate release set XIN, XOUT and VS and left DET to the operating
point: at the bottom of XIN's swing the operating point put DET at its bias,
so once XIN rose DET sat about the coupled share of the swing above it, the
detector took the whole feed and VS collapsed (scratch run, tt/25 C). DET was
then released as far below its bias as its share of XIN lay below XIN's
mean, with the share (0.81 on the extracted core) taken from an AC run of the
macro.

Block runs with the loop
------------------------
The large-signal block runs drive copies of the amplifier, its mirror and the
loop with sines at seven amplitudes and three levels. With the loop's nearly
floating detector gate in each copy, the operating point of the 21 copies at
ss/0 C ran through Newton, dynamic and true gmin stepping past 3 min without
an answer, with or without ``.nodeset`` on the gate; one copy alone takes
0.4 s, six 3.4 s, seven did not finish in 30 s (scratch decks). Each
amplitude had its own run of three copies while the loop was in.

Emulation with the loop
-----------------------
The model emulates the crystal's current: XIN is driven by a sine and the
source's current is drawn out of XOUT. With the loop in the macro, VS settles
over about 15 periods once the feed is set, and XOUT's mean, which the first
emulation left free, followed it, so the level at which XOUT's mean equals
XIN's moved from run to run. A servo on the level within the run
limit-cycled with VS (scratch runs, tt/25 C). XOUT's
mean was then held at the level through a 10 kH inductor, 2 Gohm at the clock,
and the level was where the inductor's mean current is zero. The inductor
rings with XOUT's load over about 35 periods, so the emulation measures 35
periods after 20, and its mean keeps about 10 pA of that ring. Once the loop
was out, the hold proved wrong for the macro as it stands: at tt/25 C it put
the model's clock at the window's swing at -36.8 ppm, against -13.4 ppm with
XOUT free and -10.98 ppm from the transient (``agreement``), as its ring
moves XOUT's clipping at VSS. The emulation leaves XOUT's mean free again,
over 14 periods as before, and keeps the level search below.

The hold's mean current bent with the level, so one secant from two runs
5 mV apart often landed on the same side (ss/0 C: 79 mV at XIN, -2.05,
-2.64 and -0.68 nA at 185.7, 190.7 and 168.6 mV). The search now keeps the
narrowest bracket, takes the balance in it from a parabola through three
runs, stops within a 10 mV bracket or a run close enough to the balance,
and takes the nearest run when no bracket is found within a set limit; at
most five runs a swing, each started where the block runs move the balance
with the swing. With the hold and the loop, emulations' operating points
fell back to transient ones at scattered levels at tt/0 C, and a few opening
steps with the level moved by +0.5 to +3 mV got past them; with XOUT free
none of the 259 emulations of the clean-clone CI run fell back, so that
retry went out again, and a fallback fails the run as before.

Release with the loop
---------------------
The oscillate release takes the pins' level, VS and the zero-growth
amplitude from block runs of the amplifier, mirror and loop. Three faults
showed at tt on the core with the shorter amplifier nMOS (``signoff sim``,
extracted):

* The block runs' schematic loop put 0.836 of XIN's swing on DET, the drawn
  one 0.811, and with most of the feed taken near the steady swing that 3 %
  moved VS by 13 mV (218.9 against 205.5 mV at tt/25 C). The block runs then
  drove the loop's input at the macro's share over the schematic's, from an
  AC run of each.
* The block runs' amplitudes stood 40 mV apart, set for the swings before
  the loop; the loop's feed falls from most to none between about 80 and
  120 mV, so the describing-function amplitude read 118.7 mV at tt/0 C and
  both growth probes above it shrank. The amplitudes were then 10 mV apart
  from 60 to 110 mV (85.0 mV at tt/0 C), and the growth probes, each at the
  block runs' level and VS for its own amplitude, went on 1.2 times lower or
  higher, three more at most, until two bracketed zero growth.
* At tt/70 C the window's swing held (-0.04 % growth) but the pins' split
  drifted 1.73 mV, past its 0.5 mV gate. DET's mean fell 1.4 mV below the
  reference over the window and VS rose 2.5 mV with it: the back-to-back
  0.42/4 um pair that biases DET rectifies DET's 70 mV swing, and with so
  little leakage it settles over about 1000 periods. A 0.42/0.5 um pair
  passed tt/70 C (0.38 mV) but drifted 2.09 mV at ss/70 C. Driven alone
  (scratch decks, DET's network with XIN a sine), a pair settles within the
  window's start only at the hot, fast corners and hardly moves at ss/0 C;
  between them it drifts through the window. 4/0.35 um settles within about
  10 periods at ss/70 C, 20 at tt/0 C and 350 at ss/0 C, and takes 0.4 % of
  DET's swing at ff/70 C; in the macro at ss/70 C DET then sits 0.2 mV
  below the reference after 10 periods and VS moves 0.4 mV over the window
  (scratch run of the window's deck). The stronger pair also let the
  release's operating point converge at ss/0 C, where every nudged release
  of the weaker pair fell back to a transient one. But with it the
  rectified DET sat lower, the loop took less feed and the swing rose to
  120 mV at tt/70 C and ff/70 C, and the windows at tt/25 C, tt/0 C, ff/0
  C, ss/0 C and ss/70 C drifted 5.45, 2.45, 5.87, 0.67 and 0.65 mV in the
  split (``oscillate`` at every corner, ``signoff sim``); only tt/70 C and
  ff/70 C passed. No size of the pair settles DET both within the window's
  start and without taking the swing at every corner, since its leakage
  spans three orders over them.

The block runs' matched share, their denser amplitudes and the growth
probes' bracketing served only the loop and went out with it; ``oscillate``
releases as before.

Trim rows with the amplitude loop
---------------------------------
Without a loop the amplifier's swing grew until XOUT clipped at VSS and VS,
and that clipping set part of the clock (design review, finding 32). The
loop ``frisk_agc`` steals feed from VS as XIN's swing grows: a detector of
three 4/4 um lvt units, each a copy of a reference diode on 1.25 nA, whose
gate DET carries 0.81 of XIN's swing through a 0.8 pF MIM and returns to the
reference through a back-to-back pMOS pair. The feed grew from five to eight
10/8 um mirror units (10 nA), so that the detector's 3.75 nA at rest leaves
the amplifier 6.25 nA, the earlier feed. The detector's mean rises as
I0(swing/n UT), and the amplitude settles where the amplifier keeps just the
current that sustains the crystal. A single detector unit let the swing
reach 106.7 mV at tt/25 C with XOUT still at the rails (schematic, scratch
oscillate run), so three stood. Released 20 % below and above its zero
growth at tt/25 C (attempt C below with the 0.42/4 um bias pair, a run of the
window's bench that went out with the loop), the envelope grew 0.23 % and
shrank 1.72 % per 100 periods, so it turned toward the steady swing.

Each attempt ran the ``model`` bench at ff with the row at 70 C and the
trim at 25 C, and at ff/0 C, on the extracted core with schematic banks
(``signoff sim``). Code 32, ff/70 C: the swing at XIN, XOUT's trough above
VSS and its peak below VS, and how the clock at code 32 moves from 25 to
70 C, split into the linear limit (the pins' small-signal change) and the
large-signal rest:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Range at ff/0 C
     - Range and trimmed error at ff/70 C
     - Linear-limit drift at codes 0, 32, 63
     - Swing, trough, headroom
     - Code 32 from 25 to 70 C: linear, large-signal
   * - A: loop, 3 detector units, fixed load 20.5 and 23 um
     - +160.6, -113.1 ppm
     - +141.1, -100.8 ppm; 42.3 ppm
     - -14.7, -10.0, -7.3 ppm
     - 68.4 mV; -5.3 and -0.4 mV
     - -10.0 and -25.5 ppm
   * - B: A with the fixed load 6 and 32 um (C2 above C1)
     - +167.7, -114.7 ppm
     - +141.8, -100.4 ppm; 44.4 ppm
     - -8.9, -7.0, -5.6 ppm
     - 81.2 mV; +3.3 and +7.0 mV
     - -7.0 and -30.2 ppm
   * - C: B with the amplifier nMOS at 11/0.5 um fingers, fixed load 20 and 30 um
     - not run
     - +153.5, -108.2 ppm; 20.9 ppm
     - -4.9, -3.6, -2.8 ppm
     - 83.4 mV; -2.5 and +0.2 mV
     - -3.6 and -11.3 ppm

The loop removed the range's compression: the swing now changes by only
about 10 mV from code 0 to code 63, and the range at ff/0 C, 66.8 and 75.9
ppm before the loop, is met in every attempt. The drift is not. With C2
above C1 in B, XOUT's swing fell to about 0.7 of XIN's and the linear-limit
drift shrank, but the loop then let XIN swing higher, so XOUT still reached
its rails at 70 C and the large-signal part grew. In C the amplifier's nMOS
keep their W/L at a quarter of the gate area, 11/0.5 um fingers in place of
15/1 um; in the linear limit the drift at ff/70 C fell from -10.1 to -3.3
ppm at code 32 (schematic, small-signal pins at 25 and 70 C). That fits
the path that finding 33 names, the channel of MN0 coupling the internal
node N to XOUT as it nears triode, but N's capacitance itself was not
probed. Shorter pMOS (0.35 um) lowered VS so far that the pins at ff/70 C on
0.55 V had no sustaining transconductance (same schematic runs). What
remains at ff/70 C is VS: about 145 mV at the steady swing there, against
190 mV at 25 C, so an 83 mV swing at XIN still takes XOUT to both rails, and
the loop holds the swing, not the room.

The loop is not in the macro. Its detector gate needs a DC path that
settles it within a few periods at every corner and still passes XIN's swing
at the clock; a leakage-biased pMOS pair does neither across the corners
(Release with the loop, above), so at most corners the oscillate bench could
not reach a steady window and would have given no clock, duty or power, all
rows that the macro without the loop meets. The core, the amplifier and the
fixed load are as before the attempts, and ``trim_up``, ``trim_down`` and
``trimmed_error`` stay pending with the mechanism of finding 32. The next
loop needs a detector bias that tracks the corners, for instance a pMOS
whose gate is set by a replica carrying a fixed fraction of the mirror's
current, so that its conductance, and with it the settling, follows that
current rather than the leakage; with it, the attempts above say the range
is met and C's nMOS halve the drift.
