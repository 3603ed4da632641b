Device survey
=============

Before the amplifier was sized, the flavours were compared at the six points
of the corners (tt, ss and ff at 0 and 70 C) by ``make survey``, schematic
devices only. The figure is VS, the voltage a current-fed stacked inverter
needs with its input on its output, which is how the amplifier sits. The
window it has to fit is about 0.15 V (gain at ff/70 C) to 0.48 V (three
thermal voltages of mirror drop on 0.55 V at ss/0 C).

.. list-table:: VS (V) of a stacked inverter fed 6.25 nA, input on output, 2/4 devices, wells on VS
   :header-rows: 1

   * - nMOS
     - pMOS
     - tt 0 C
     - tt 70 C
     - ss 0 C
     - ss 70 C
     - ff 0 C
     - ff 70 C
     - spread
   * - nfet_01v8
     - pfet_01v8
     - 1.436
     - 1.223
     - 1.465
     - 1.253
     - 1.407
     - 1.193
     - 0.272
   * - nfet_01v8
     - pfet_01v8_lvt
     - 0.910
     - 0.697
     - 1.013
     - 0.801
     - 0.807
     - 0.594
     - 0.419
   * - nfet_01v8
     - pfet_01v8_hvt
     - 1.486
     - 1.303
     - 1.526
     - 1.343
     - 1.446
     - 1.263
     - 0.263
   * - nfet_01v8_lvt
     - pfet_01v8
     - 1.327
     - 1.125
     - 1.360
     - 1.158
     - 1.295
     - 1.092
     - 0.268
   * - nfet_01v8_lvt
     - pfet_01v8_lvt
     - 0.801
     - 0.600
     - 0.907
     - 0.707
     - 0.694
     - 0.493
     - 0.414
   * - nfet_01v8_lvt
     - pfet_01v8_hvt
     - 1.377
     - 1.205
     - 1.421
     - 1.248
     - 1.334
     - 1.162
     - 0.259

Only the lvt pair comes near the window, and its spread of 0.41 V is wider
than the window's 0.33 V. With the amplifier's own stacks, moving the pMOS
wells from VS to VDDO narrows the spread, because a lower VS then raises the
pMOS threshold through the body effect:

.. list-table:: VS (V) of the amplifier's lvt stacks (pMOS 100 + 300, nMOS 270 + 90 um, L 1 um), 6.25 nA, 0.55 V
   :header-rows: 1

   * - pMOS wells
     - tt 0 C
     - tt 70 C
     - ss 0 C
     - ss 70 C
     - ff 0 C
     - ff 70 C
     - spread
   * - on VS
     - 0.429
     - 0.167
     - 0.538
     - 0.264
     - 0.321
     - 0.108
     - 0.430
   * - on VDDO
     - 0.455
     - 0.240
     - 0.541
     - 0.326
     - 0.369
     - 0.158
     - 0.383

The design uses lvt devices with the pMOS wells on VDDO. At ss/0 C the stack
still wants more than the 0.55 V rail can give, which is recorded under the
design failures.
