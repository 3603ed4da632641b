# frisk-tick

frisk-tick is a 32.768 kHz Pierce crystal-oscillator hard macro for SKY130
(sky130A), for a harvester-powered wearable patch. Its amplifier is the
six-transistor Schmitt trigger of "Ultra-low-voltage CMOS Crystal Oscillators"
(Siniscalchi, Silveira, Galup-Montoro), run as a linear transconductor below its
hysteresis point and fed by a current from a pMOS mirror, so its
transconductance, and with it the frequency pulling, follows the 5 nA reference
and not the 0.6 V oscillator rail. A back-to-back pMOS pseudo-resistor biases it,
with a start-up pair that holds XIN on XOUT for the first milliseconds after
power-up, within which the bias settles at code 63. A pMOS-input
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
`layout/frisk_core.tcl` (`make layout`), and every bench simulates Magic's
extracted netlist of it (capacitance only) with its parallel fingers merged
into multiplied devices (`make extracted`); the two trim banks and the fixed load
MIMs are not drawn yet and enter as schematics. The datasheet
(doc/datasheet.rst) gives ports, sizes and every figure with the run that made
it.

![frisk_core layout](doc/frisk_core.png)

## Results

All figures are on the extracted core, with the banks and fixed MIMs as
schematics, from the CI run of `make check` on a clean clone with an empty
HOME at f77824f (809 s, 13 min, on 8 cores; the model's rows come from its
swings emulated at codes 0, 32 and 63). Every simulation runs with
`vntol=1e-10`.
The trim rows come from the Python model, whose pins and banks are block runs
at each row's corner. What is not met or not built stands in
`signoff/pending`.

| row | limit | figure | bench and points |
|---|---|---|---|
| startup_margin_typ | at least 3 Rm | 3.60 Rm worst | negres, tt, 0/25/70 C |
| startup_margin_corners | at least 2 Rm | 3.15 Rm worst | negres, every corner at 0.55 V |
| startup_margin_mismatch | at least 2 Rm | 3.00 Rm worst of 40 samples | negres, every corner, 0.55 V, 0 and 70 C |
| pin_split (project row) | at most 2 mV | 0.32 mV worst (ss 0 C) | negres, every corner, 0 and 70 C |
| no_hysteresis | at most 1 mV | 0.026 mV worst, the ramp's own lag | hysteresis, every corner |
| bias_startup | at most 5 s | 12.0 ms worst (tt 70 C) | startup, every corner, code 63 |
| pushing | at most 5 ppm | 3.85 ppm worst (ss 0 C, code 0) | pushing, every corner |
| clock_typ | +/-100 ppm | -11.03 ppm | oscillate, tt 25 C |
| power | at most 150 nW | 54.9 nW | oscillate, tt 25 C |
| clock_corners | +/-200 ppm | -49.38 to +28.80 ppm | oscillate, every corner, 0 and 70 C |
| duty | 40-60 % | 51.29 to 54.18 % | oscillate, every corner, 0 and 70 C |
| duty_mismatch (project row) | 40-60 % | not measured: sample 2 has no clock at 88 mV at tt 0 C and ss 0 C; the other runs 40.9 to 86.5 %, missed | duty, 16 samples, every corner, 0 and 70 C |
| trim_up | at least 100 ppm | 96.1 ppm worst (ff 0 C), missed | model, every corner, 0 and 70 C |
| trim_down | at least 100 ppm | 76.8 ppm worst (ff 0 C), missed | model, every corner, 0 and 70 C |
| trim_step | at most 9 ppm | 4.36 ppm worst | model, every corner, 0 and 70 C |
| trim_monotonic | at least 0 ppm | 2.30 ppm least step | model, every corner, 0 and 70 C |
| trimmed_error | at most 5 ppm | 27.2 ppm worst (ff 70 C), missed | model, every corner, 0 and 70 C |
| model_agreement | at most 5 ppm | 19.69 ppm (model -30.72 ppm at its own 187.0 mV, transient -11.03 ppm at 166 mV), missed | agreement, tt 25 C |
| min_rail (stretch) | at most 0.45 V | 0.36 V | minrail, tt |
| jitter (stretch) | none | 1.14 ns, an estimate | jitter, tt |

The core alone (`signoff run signoff/frisk_core.toml`) passes DRC, LVS, its
planted layout fault and its power row. The pseudo-resistor fault (wells on
VSS) fails `pin_split`, and a bank unit wired to the wrong bit fails
`trim_monotonic` (its least step reads -2.5 to -3.6 ppm in the model).

The model misses three trim rows. Near its steady swing XOUT, which swings
1.2 to 1.4 times XIN because C1 exceeds C2, bottoms at VSS: MN0 enters
triode and its quadrature current acts as a C2 that grows with the swing, so
the amplifier's swing, not only the crystal and the load, sets part of the
clock. The swing grows as the code falls, which compresses the trim range,
and shrinks as the temperature rises, which moves the trimmed clock. An
amplitude loop that takes feed from VS as the swing grows met the range in
three recorded attempts, but its detector's bias, a leakage-biased pMOS
pair, drifted through the oscillate window with each of three sizes (at five
of seven points with the last, `signoff sim`), so it is
not in the macro; the attempts are in doc/design_failures.rst. The
oscillate window at tt 25 C lies about 3.4 ppm above the steady clock (bound
6.8 ppm, `make window-later`). `model_agreement` now compares the model at
its own steady swing, and misses: the emulation's large-signal margin reads
high, so the model's swing settles 21 mV above the transient's, where the
clock is 20 ppm lower; at the window's swing the two agree within 2.4 ppm.
Filtering the source's harmonics explained little of that margin, and its
cause is not found yet.

The duty under mismatch is missed: on the `duty` bench sample 2 of 16 has
no clock at 88 mV at tt 0 C and ss 0 C, as the comparator's output, slewing
on 2.5 nA, stops above buffer stage 1's trip, and the other runs spread from
40.9 to 86.5 %.
The macro draws 54.9 nW at tt 25 C, under the 55 nW design target of the
architecture but over the 45 nW aimed at, and 87.2 nW at ff 70 C. Both stand
in `signoff/pending` with their causes.

## Commands

    make demo     # the typical oscillate run: frequency, duty, amplitude and power
    make check    # netlists from source, pytest, then signoff run on every configuration
    make plots    # the datasheet's plots from the last signoff run of frisk_tick
    python3 -m frisk_tick.trim 16 F16 48 F48   # the tester's trim code from two measurements

`make check` is the test command of CI (`.ci/run`). It needs `signoff`, the
project's sign-off tool, on PATH, with xschem, ngspice and the sky130A kit under
`PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means every failure is listed in `signoff/pending`, which CI prints.

Other targets: `make netlist` (xschem to spice/), `make test` (pytest),
`make survey` (the device survey), `make blocks` (the comparator, buffer and
bank block benches), `make layout` (the core's GDS), `make extracted` (its
merged netlist, which `make check` builds first) and `make layout-png`
(doc/frisk_core.png, through KLayout's Python module in `PYTHON_EXE`). The runs outside CI, whose results the design review
records, are `make crossings`, `make powerup`, `make trimchange`,
`make hysteresis-vs`, `make step-halved` and `make window-later` (all of them:
`make runs`); their configurations and decks are in benches/runs/.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics, `gen_capbank.py` and the bank it writes, xschemrc |
| spice/ | frisk_core.spice, frisk_tick.spice (hand-written), netlists from xschem |
| layout/ | the core's Magic script, the script that merges the extraction's parallel fingers, and the PNG plot script |
| benches/ | ngspice decks, fixtures, the post script that fails a run on a transient operating point, and runs/ for the runs outside CI |
| frisk_tick/ | the model (`model.py`), the trim procedure (`trim.py`), their block runs, measurement code, the command benches (oscillate, model, agreement, jitter) and the window runs |
| tests/ | pytest, its cases, and the planted faults (patches) |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | datasheet and its plots with their script, design review, device survey, design failures |
