# frisk-tick

frisk-tick is a 32.768 kHz Pierce crystal-oscillator hard macro for SKY130
(sky130A), for a harvester-powered wearable patch. Its amplifier is the
six-transistor Schmitt trigger of "Ultra-low-voltage CMOS Crystal Oscillators"
(Siniscalchi, Silveira, Galup-Montoro), run as a linear transconductor below its
hysteresis point and fed by a current from a pMOS mirror, so its
transconductance, and with it the frequency pulling, follows the 5 nA reference
and not the 0.6 V oscillator rail. A back-to-back pMOS pseudo-resistor biases it,
with a start-up pair that holds XIN on XOUT while the bias settles. A pMOS-input
comparator on the 1.8 V rail squares the crystal signal and a current-limited
inverter chain drives CLK. Two 6-bit MIM banks, both set by TRIM[5:0], trim the
load capacitance.

```
 VDDO 0.55-0.65 V                                    VDDL 1.62-1.98 V
   |                                                    |
 IREF -> frisk_mirror --VS (CVS)--> frisk_amp           |
          |  IBC 2.5 nA, IPR 50 pA      |     |         |
          |                     XIN ----+-----+---- XOUT
          |                      |  frisk_pseudores  |
          |                      +--- frisk_comp ----+--> frisk_buf --> CLK
        crystal: XIN === Rm Lm Cm, C3 across === XOUT
 TRIM[5:0] -> frisk_capbank on XIN            frisk_capbank on XOUT
```

The leaf cells are xschem schematics. The core (amplifier with its CVS,
mirror, pseudo-resistor, comparator and buffer) is drawn by one Magic script,
`layout/frisk_core.tcl` (`make layout`), and every bench simulates its
extracted netlist (capacitance only); the two trim banks and the fixed load
MIMs are not drawn yet and enter as schematics. The datasheet
(doc/datasheet.rst) gives ports, sizes and every figure with the run that made
it.

![frisk_core layout](doc/frisk_core.png)

## Results

Schematic figures from the project's benches, as `signoff run` printed them in
the CI run of `make check` on a clean clone of this revision's circuits and
benches, with an empty HOME (665 s on 8 cores). Every
simulation runs with `vntol=1e-10`. Rows not met, or not measured, stand in
`signoff/pending`.

| row | limit | figure (schematic) | bench and points |
|---|---|---|---|
| startup_margin_typ | at least 3 Rm | 3.55 Rm at 25 C, 3.17 Rm at 70 C | negres, tt, 0/25/70 C |
| startup_margin_corners | at least 2 Rm | 2.04 Rm worst, ss 0 C | negres, every corner at 0.55 V |
| startup_margin_mismatch | at least 2 Rm | 1.91 Rm worst, ss 0 C (11 of 40 samples below); 2.82 Rm worst at tt, 3.17 Rm at ff | negres, 40 samples at every corner, 0.55 V, 0 and 70 C |
| no_hysteresis | at most 1 mV | 0.03 mV worst (ss 0 C), the ramp's own lag | hysteresis, every corner |
| bias_startup | at most 5 s | 43 ms worst, ff 0 C | startup, every corner |
| pushing | at most 5 ppm | 4.6 ppm worst of five points (tt 0 C); no figure at ss 0 C | pushing, every corner |
| clock_typ | +/-100 ppm | -73.8 ppm | oscillate, tt 25 C |
| power | at most 150 nW | 41.5 nW (8.4 nW VDDO, 33.1 nW VDDL) | oscillate, tt 25 C |
| clock_corners | +/-200 ppm | -118.4 ppm worst, ss 70 C; -26.8 ppm at ff 0 C | oscillate, every corner |
| duty | 40-60 % | 48.9 % (ff 70 C) to 52.2 % (ss 0 C) | oscillate, every corner |
| min_rail (stretch) | at most 0.45 V | 0.34 V | minrail, tt |

Over each oscillate window the mean of XIN - XOUT moves by at most 0.42 mV and
the amplitude by at most 0.85 %, inside the bench's 0.5 mV and 1 % gates. The
clock sits 74 to 118 ppm low at code 32 because the fixed load is still
oversized (see the design review), which the trim range must absorb until it is
re-centred.

## Commands

    make demo     # the typical oscillate run: frequency, duty, amplitude and power
    make check    # netlists from source, pytest, then signoff run on every configuration

`make check` is the test command of CI (`.ci/run`). It needs `signoff`, the
project's sign-off tool, on PATH, with xschem, ngspice and the sky130A kit under
`PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means every failure is listed in `signoff/pending`, which CI prints.

Other targets: `make netlist` (xschem to spice/), `make test` (pytest),
`make survey` (the device survey), `make blocks` (the comparator, buffer and
bank block benches), `make layout` (the core's GDS, which `make check` builds
first) and `make layout-png` (doc/frisk_core.png, through KLayout's Python
module in `PYTHON_EXE`). The runs outside CI, whose results the design review
records, are `make crossings`, `make powerup`, `make trimchange`,
`make hysteresis-vs`, `make step-halved` and `make window-later` (all of them:
`make runs`); their configurations and decks are in benches/runs/.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics, `gen_capbank.py` and the bank it writes, xschemrc |
| spice/ | frisk_core.spice, frisk_tick.spice (hand-written), netlists from xschem |
| layout/ | the core's Magic script and the PNG plot script |
| benches/ | ngspice decks, fixtures, the post script that fails a run on a transient operating point, and runs/ for the runs outside CI |
| frisk_tick/ | measurement code, the oscillate and jitter command benches, and the long and halved-step oscillate runs |
| tests/ | pytest, its cases, and the planted faults (patches) |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, device survey, design failures |
