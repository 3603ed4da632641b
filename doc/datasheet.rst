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

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Bench, points
   * - start-up margin at code 63
     - 3.55 / 3.17 Rm at tt 25 / 70 C; 2.04 Rm at ss 0 C on 0.55 V
     - ``negres``
   * - hysteresis at the bias
     - at most 0.03 mV at every corner, 0 and 70 C, which is the lag of the
       2 mV/s input ramp
     - ``hysteresis``
   * - Gm and intrinsic gain
     - 355 nS and 173 at tt 0 C; 232 nS at ss 0 C; gain 11 at ff 70 C
     - ``hysteresis``
   * - bias settling from power-up
     - 1.1 ms at tt 0 C, 43 ms at ff 0 C
     - ``startup``
   * - supply pushing, worst code
     - 4.6 ppm at tt 0 C, 2.8 ppm at tt 70 C; no figure at ss 0 C
     - ``pushing``
   * - lowest sustaining rail
     - 0.34 V at tt
     - ``minrail``
   * - frequency offset at code 32
     - -73.8 ppm at tt 25 C; -118.4 to -26.8 ppm over the corners, 0 and 70 C
     - ``oscillate``
   * - duty cycle
     - 50.7 % at tt 25 C; 48.9 to 52.2 % over the corners
     - ``oscillate``
   * - power of the whole macro
     - 41.5 nW at tt 25 C (8.4 nW VDDO, 33.1 nW VDDL); 30 to 67 nW over the
       corners
     - ``oscillate``
   * - steady amplitude at XIN
     - 139 mV at tt 25 C; 82 mV (ff 70 C) to 181 mV (ss 0 C)
     - ``oscillate``
   * - comparator and buffer
     - duty 46-51 %, comparator 11.0 nA, input 33 fF at tt
     - ``make blocks`` (``comp_buf``)

Every figure was taken with the fixed load of this revision and with
``vntol=1e-10`` in every simulation. The start-up margin under mismatch falls
to 1.91 Rm at ss 0 C on 0.55 V, below its 2 Rm row, and stands in the pending
list.

Procedure
---------

The trim procedure and the model are not built yet. The tester must set the
code before VDDO rises, or wait for the bias to settle after a change; that
settling time is not measured yet.
