frisk-tick datasheet
====================

frisk-tick sustains a 32.768 kHz crystal between XIN and XOUT with a
current-fed Schmitt-trigger amplifier and delivers a full-swing clock on CLK.
The core is drawn (``make layout``) and every figure below comes from ngspice
with the sky130A models on the core's extracted netlist (capacitance only),
unless it says schematic; the trim banks and the fixed load MIMs are not drawn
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
     - crystal pins; XIN is the amplifier input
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
     - lvt stacks, pMOS 50 + 150 um and nMOS 90 + 270 um at L = 1 um
       (outer device a third of the inner), regular-Vt 0.42/15 um feedback
       devices, pMOS wells on IREF, CVS of four 35 x 35 um MIM units
   * - frisk_mirror
     - lvt pMOS units of 10/8 um, 1.25 nA each: diode 4, VS 5 (6.25 nA),
       IBC 4 (5 nA), and a 0.42/8 um device for the 50 pA start-up ramp
   * - frisk_pseudores
     - two back-to-back lvt pairs of 0.42/4 um, wells on chain nodes; a
       1/0.5 um start-up pair across the chain, gated by a node that the 50 pA
       feed ramps to VDDO over a 4 pF MIM
   * - frisk_comp
     - pMOS-input symmetric OTA with about +/-10 mV of hysteresis from two
       bias currents switched by its output, and an idle detector that holds
       the output low when IBC carries no current
   * - frisk_buf
     - four current-limited inverters, starved on alternate sides
   * - frisk_capbank
     - 63 units of 3.95 x 3.95 um MIM, each with its own 0.42/0.15 um switch;
       33.2 fF a step at tt (``make blocks``, schematic)

The fixed load is a MIM of 20.5 um square on XIN and 23 um square on XOUT, in
``frisk_tick``.

Layout
------

``frisk_core`` (all of the above but the banks) is 170.8 x 84.9 um, 14,433
um2. DRC (KLayout deck and Magic) and LVS (netgen) pass as ``signoff run
signoff/frisk_core.toml`` judges them. The amplifier's units are interleaved
with dummies apart at both ends, the mirror's 13 units run common-centroid
with two dummies at each end, the comparator's input pair is ABBA, and the
amplifier and the mirror each sit in an n ring on their well net inside a p
ring on VSS. CVS lies over the amplifier, and the pseudo-resistor's hold
capacitor over the comparator.

.. image:: frisk_core.png

Results
-------

Figures on the extracted core. "CI" marks the previous CI run of ``make
check`` on a clean clone (``signoff run``); "sim" marks a ``signoff sim`` run
of the bench at every point on this tree, made after the free-running
transients got tighter current tolerances.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - start-up margin at code 63
     - 3.52 Rm worst at tt; 3.07 Rm worst at 0.55 V over the corners;
       2.95 Rm worst of 40 mismatch samples a corner
     - ``negres`` (CI)
   * - hysteresis at the bias
     - at most 0.027 mV; at most 0.004 mV with VS 50 mV higher (schematic)
     - ``hysteresis`` (CI); ``make hysteresis-vs``
   * - bias settling from power-up
     - 1.9 ms worst; within 2.9 ms of a reference 10 ms late
     - ``startup`` (CI); ``make powerup``
   * - supply pushing, worst code
     - 4.68 ppm (ss 0 C, code 0)
     - ``pushing`` (CI)
   * - lowest sustaining rail
     - 0.36 V at tt
     - ``minrail`` (CI)
   * - pins at the operating point, XIN - XOUT
     - at most 0.033 mV (ss 0 C)
     - ``negres`` (sim)
   * - frequency offset at code 32
     - -33.3 ppm at tt 25 C; -32.5 and -34.6 ppm at tt 0 and 70 C, -67.7
       and -68.6 ppm at ss, -0.4 and +4.6 ppm at ff
     - ``oscillate`` (sim)
   * - duty cycle
     - 54.3 % at tt 25 C; 49.9 to 58.1 % over the corners (58.1 % at ss 0 C)
     - ``oscillate`` (sim)
   * - power of the whole macro
     - 89.5 nW at tt 25 C; 144 nW at ff 70 C (133 nW from VDDL)
     - ``oscillate`` (sim)
   * - power of the core alone
     - 78.7 nW at the worst corner
     - ``core_power`` (CI, frisk_core)
   * - pin load at code 32
     - C1 3.89 pF, C2 2.95 pF, 142 fF between the pins at tt; small-signal
       offset +8.5 ppm (tt), -36.6 ppm (ss), +42.7 ppm (ff)
     - ``make figures`` (``load``)
   * - logic rail with no swing
     - 54.9 nW at tt, 43.8 nW at ss, 70.7 nW at ff
     - ``make figures`` (``idle``)
   * - period jitter estimate (stretch)
     - 1.21 ns at tt, from .noise at the bias
     - ``jitter`` (CI)

Procedure
---------

The trim procedure and the model are not built yet. After a code change the
bias returns within 0.2 mV in 0.11 ms, but the crystal's envelope settles with
2Lm/Rm = 0.26 s (computed, not simulated), so the tester waits 1.3 s before
measuring (``make trimchange``).
