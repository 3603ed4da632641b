frisk-tick datasheet
====================

frisk-tick sustains a 32.768 kHz crystal between XIN and XOUT with a
current-fed Schmitt-trigger amplifier and delivers a full-swing clock on CLK.
The core is drawn (``make layout``) and every figure below comes from ngspice
with the sky130A models on the core's extracted netlist (capacitance only,
parallel fingers merged), unless it says schematic; the trim banks and the fixed load MIMs are not drawn
and enter as schematics. Each figure names the run that made it. Corner names
are those of the sign-off configuration (tt_025C: tt, 0.6 V, 1.8 V; ss_000C:
ss, 0.55 V, 1.62 V, MIM high; ff_070C: ff, 0.65 V, 1.98 V, MIM low).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Range
     - Notes
   * - VDDO
     - supply
     - 0.55-0.65 V
     - mirror, amplifier, pseudo-resistor
   * - VDDL
     - supply
     - 1.62-1.98 V
     - comparator, buffer, bank switch gates
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - IREF
     - input
     - 5 nA, at least 0.1 V
     - the reference pulls 5 nA out of the mirror's diode; IREF sits at
       0.15 V at ss/0 C on 0.55 V (``negres``) and must not be held below
       0.1 V; the amplifier's pMOS wells hang on it
   * - TRIM0-TRIM5
     - input
     - 0 or VDDL
     - static; TRIM5 is the MSB; both banks take the same code
   * - XIN, XOUT
     - analog
     - bias 0.1-0.25 V
     - crystal pins; XIN is the amplifier input. Every figure assumes 0.5 pF
       from each crystal pin to VSS outside the macro (pad, ESD, package and
       board). C1 and C2 include it, and more pin capacitance lowers the
       start-up margin and the clock.
   * - CLK
     - output
     - 0 or VDDL
     - loaded by 20 fF in every bench; held low with no IBC

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - frisk_amp
     - lvt stacks, pMOS 20 + 60 um at L = 0.6 um and nMOS 90 + 270 um at
       L = 1 um (outer device a third of the inner), regular-Vt 0.42/15 um feedback
       devices, pMOS wells on IREF, CVS of four 35 x 35 um MIM units
   * - frisk_mirror
     - lvt pMOS units of 10/8 um, 1.25 nA each: diode 4, VS 5 (6.25 nA),
       IBC 2 (2.5 nA), and a 0.42/8 um device for the 50 pA start-up ramp
   * - frisk_pseudores
     - two back-to-back lvt pairs of 0.42/4 um, wells on chain nodes; a
       1/0.5 um start-up pair across the chain, gated by a node that the 50 pA
       feed ramps to VDDO over a 4 pF MIM
   * - frisk_comp
     - pMOS-input symmetric OTA, 3 nA tail at IBC 2.5 nA, its upper branch
       at gain 1 and both output mirrors at gain 2, with about +/-10 mV of
       hysteresis from two bias currents switched by its output (+8.2/-10.9
       mV at tt, schematic), and an idle detector that holds the output low
       when IBC carries no current
   * - frisk_buf
     - four current-limited inverters, starved on alternate sides; stage 1
       starved on both sides (0.42/1 um pull-down over an 80 nA limit,
       0.42/0.5 um pull-up under a 1/0.35 um head of about 32 nA), then
       limits of about 64, 110 and 400 nA; drawn beside the comparator's
       output pair, so the comparator output CMP carries 19 fF of wiring
   * - frisk_capbank
     - 63 units of 3.95 x 3.95 um MIM, each with its own 0.42/0.15 um switch,
       one multiplied instance per bit; 33.2 fF a step at tt (``make blocks``,
       schematic)

The fixed load is a MIM of 20.5 um square on XIN and 23 um square on XOUT, in
``frisk_tick``.

Layout
------

``frisk_core`` (all of the above but the banks) is 178.5 x 86.1 um, 15,392
um2 (``signoff run signoff/frisk_core.toml``). DRC (KLayout deck and Magic) and LVS (netgen) pass as ``signoff run
signoff/frisk_core.toml`` judges them. The amplifier's units are interleaved
with dummies apart at both ends, the mirror's 11 units run common-centroid
with three dummies at each end, the comparator's input pair is ABBA, and the
amplifier and the mirror each sit in an n ring on their well net inside a p
ring on VSS. CVS lies over the amplifier, and the pseudo-resistor's hold
capacitor over the comparator. The comparator's output pair and the buffer's
stage 1 sit side by side at the spine end of the comparator rows, and the
buffer's switching devices at the spine end of its rows, so that CMP, st1,
st2, st3 and CLK carry 19, 22, 12, 12 and 11 fF of wiring (36, 23, 24, 32
and 23 fF as first drawn).

.. image:: frisk_core.png

Results
-------

Figures on the extracted core, from the CI run of ``make check`` on a clean
clone (``signoff run``) unless a run is named. The trim rows come from the
model (below), whose swings and bank capacitances are block runs of the
extracted core and the schematic banks at each row's corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - start-up margin at code 63
     - 3.60 Rm worst at tt; 3.15 Rm worst at 0.55 V over the corners;
       3.00 Rm worst of 40 mismatch samples a corner
     - ``negres`` (CI)
   * - hysteresis at the bias
     - at most 0.026 mV; at most 0.0024 mV with VS 50 mV higher
       (schematic)
     - ``hysteresis`` (CI); ``make hysteresis-vs``
   * - bias settling from power-up at code 63
     - 0.3 to 2.8 ms, and 12.0 ms at tt 70 C; within 2.3 ms of a reference
       10 ms late (ss and ff). At codes below 63 the off bank units' plates
       pull XIN after the start-up pair lets go, and the bias takes seconds
       to settle; at code 32 at ss 0 C it is not settled within 5 s. A code
       written after the rails holds the crystal's start back until the bias
       has recovered.
     - ``startup`` (CI); ``make powerup``
   * - supply pushing, worst code
     - 3.85 ppm (ss 0 C, code 0); 1.31 ppm at the best corner
     - ``pushing`` (CI)
   * - lowest sustaining rail
     - 0.36 V at tt
     - ``minrail`` (CI)
   * - pins at the operating point, XIN - XOUT
     - at most 0.32 mV (ss 0 C)
     - ``negres`` (CI)
   * - frequency offset at code 32
     - -11.03 ppm at tt 25 C; -11.10 and -13.13 ppm at tt 0 and 70 C,
       -46.36 and -49.38 ppm at ss, +24.08 and +28.80 ppm at ff. Each
       is one window's clock; the swing moves by +0.063 % over the window at
       tt 25 C, -0.097 % at ss 0 C and +0.130 and +0.260 % at ff, more than
       the 0.05 % within which a window gives the steady clock
     - ``oscillate`` (CI)
   * - steady XIN amplitude at code 32
     - 168.3 mV at tt 25 C; 87.8 mV (ff 70 C) to 206.1 mV (ss 0 C)
     - ``oscillate`` (CI)
   * - the window against the steady state
     - the steady clock lies about 3.4 ppm below the window at tt 25 C;
       bound 6.8 ppm
     - ``make window-later``
   * - duty cycle
     - 51.80 % at tt 25 C; 51.29 to 54.18 % over the corners (ff 0 C);
       46.1 to 56.3 % with the pins forced at 88 and 206 mV; over 16
       mismatch samples a corner 40.9 to 86.5 %, and sample 2 with no clock
       at 88 mV at tt 0 C and ss 0 C (the ``duty_mismatch`` row, pending)
     - ``oscillate`` (CI); ``duty`` (CI, and ``signoff sim`` without
       mismatch)
   * - power of the whole macro
     - 54.9 nW at tt 25 C (46.6 nW from VDDL); 39.1 nW at ss 0 C to
       87.2 nW at ff 70 C (77.7 nW from VDDL)
     - ``oscillate`` (CI)
   * - power of the core alone
     - 32.2 nW at tt, 26.4 nW at ss, 40.5 nW at ff
     - ``core_power`` (CI, ``signoff run signoff/frisk_core.toml``)
   * - trim range about code 32
     - +96.1 to +126.6 ppm up, -76.8 to -101.0 ppm down over the corners
       (least at ff 0 C); the rows ask for 100 ppm
     - ``model`` (CI)
   * - trim step
     - 2.30 to 4.36 ppm between adjacent codes, monotonic
     - ``model`` (CI)
   * - error after trim, Lm -80 to +80 ppm
     - 3.7 ppm at ff 0 C to 27.2 ppm at ff 70 C; 5.5 and 15.5 ppm at tt 0
       and 70 C
     - ``model`` (CI)
   * - model against the transistors, code 32
     - 19.69 ppm at tt 25 C: -30.72 ppm from the model at its own steady
       swing, 187.0 mV, against -11.03 ppm from the transient at a 166 mV
       fundamental; at that fundamental the model gives -13.38 ppm
     - ``agreement`` (CI)
   * - pin load at code 32
     - C1 3.60 pF, C2 2.92 pF, 127 fF between the pins at tt; small-signal
       offset +31.7 ppm (tt), -12.6 ppm (ss), +66.1 ppm (ff). Every figure
       assumes 0.5 pF from each crystal pin to VSS outside the macro (pad,
       ESD, package and board). C1 and C2 include it, and more pin
       capacitance lowers the start-up margin and the clock.
     - ``make figures`` (``load``)
   * - logic rail with no swing
     - 24.7 nW at tt, 19.9 nW at ss, 32.2 nW at ff
     - ``make figures`` (``idle``)
   * - period jitter estimate (stretch)
     - 1.14 ns at tt, from .noise at the bias; no periodic noise analysis
       exists in ngspice, so the comparator's switching and the
       large-signal bias are not counted
     - ``jitter`` (CI)

The plots are drawn by ``make plots`` (``doc/plots.py``) from the CI run's
folders.

.. image:: frequency_code.png

.. image:: margin_code.png

.. image:: pushing_rail.png

.. image:: power_rail.png

Model
-----

The model (``frisk_tick/model.py``) finds the clock from the crystal and the
pins. The motional branch (Rm, Lm, Cm) sees the port impedance Z of the pins
with C3 across them, and oscillates where Re(Z) = -Rm and
omega Lm - 1/(omega Cm) + Im(Z) = 0. The pins are a two-port admittance Y
at 32.768 kHz: at code 32 it is measured, and another code adds the change
of each bank's capacitance to Y11 and Y22. The amplitude at XIN is where
-Re(Z)/Rm falls to one.

The ``model`` bench measures, at the row's corner and again at 25 C:

* the small-signal Y of the whole macro at code 32 (start-up margin,
  pulling, and pushing from the two rails);
* one bank's capacitance with every switch off and each bit's added
  capacitance with its switches on, from the bank's netlist;
* Y at code 32 at three to five XIN swings that bracket the steady
  amplitudes of codes 0, 32 and 63, and Y at codes 0 and 63 at their own
  steady amplitudes, with the crystal's current emulated: XIN is driven by a
  sine and the current that the source gives XIN is drawn out of XOUT, so
  XOUT finds its own swing and mean, and the level is found where XOUT's
  mean equals XIN's, as the pseudo-resistor requires. Y11 and Y21 are
  fitted to each swing; Y12 and Y22 stay small-signal.

A code between 32 and an end code takes the code-32 swings with its banks'
capacitance added, plus the end code's emulated difference weighted
linearly in the code, so the end codes are exact at their own swings. The
bench prints, at codes 0, 32 and 63, the steady swing, XOUT's trough above
VSS and its peak below VS, the clock's slope against the swing, and the
linear-limit drift from 25 C (the pins' small-signal change with Gm lowered
to the sustaining value, as an ideal amplitude loop would leave it), split
by pin element. ``agreement`` compares the model at its own steady amplitude
with the oscillate transient, and prints both amplitudes and the model at
the window's amplitude. Period jitter is estimated as sqrt(2) times the rms
noise across the pins over the slope of their difference at the crossing
(``jitter``).

Trim procedure
--------------

Both banks take the code on TRIM5-TRIM0. The tester trims at 25 C on the
typical rails:

1. Step 1 begins with the crystal running at its steady amplitude. After
   power-up, and after a code written later than the rails, wait for the
   crystal to start before the 1.3 s. Set code 16 and wait 1.3 s. Measure
   the CLK frequency with a reciprocal counter to 0.1 ppm or better.
2. Set code 48, wait 1.3 s and measure again.
3. Run ``python3 -m frisk_tick.trim 16 F16 48 F48`` with the two frequencies
   in Hz. It takes Cm at 4.68 fF, fits the series frequency and the shunt
   capacitance to the effective load against code (a cubic fitted to the
   typical model at 25 C), and prints the code nearest 32.768 kHz. It
   prints an error and no code for a missing or non-numeric frequency, equal
   codes, a code outside 0-63, a frequency more than 1000 ppm from 32.768
   kHz, or two frequencies that give no positive shunt capacitance.
4. Set the printed code and store it for the host that drives TRIM.

The wait after a code change comes from the crystal's envelope, which
settles with 2Lm/Rm = 0.26 s (computed, not simulated); 1.3 s is five time
constants. The bias itself returns within 0.2 mV in 0.11 ms after a code
change (``make trimchange``). The model leaves a trimmed error well above 5
ppm at most corners, from the clock's reach and drift (``signoff/pending``).
