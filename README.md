# Rhimex

Rhimex is a microwatt capacitive read-out channel for a Lorentz-force MEMS magnetometer on IHP
SG13G2. The sensor's two stators sit on the inputs of a continuous-time fully differential
transresistance amplifier. The rotor is biased 3.0 V above the input common mode, so a change of
C1 - C2 at the 28.3 kHz resonance becomes a current that RF (4.9 MOhm of rhigh) turns into a
differential voltage. PMOS source followers buffer the amplifier outputs through a band limit
near 100 kHz, and a square-wave demodulator clocked by the drive clock folds the carrier down to
a voltage that an rppd and cap_cmim low-pass smooths. Gain and noise are stated per fF of
C1 - C2.

```
 stator 1 ──┬───────────[ RF ∥ CF ]──────────────┐
 (2 pF)     │       ┌──────────────┐             │     ┌────────┐    ┌─────────────┐
            └─ inp ─┤              ├─ outp ─ fbp ┴─────┤ buffer ├────┤             ├── demp
                    │  OTA + CMFB  │                   └────────┘    │ demodulator │
            ┌─ inn ─┤              ├─ outn ─ fbn ┬─────┤ buffer ├────┤ + low-pass  ├── demn
 stator 2 ──┘       └──────┬───────┘             │     └────────┘    └──────┬──────┘
 (2 pF)     └───────────[ RF ∥ CF ]──────────────┘                          │
                    bias ── iref (1 uA)     vcm (1.1 V)              clk (drive clock)
```

The OTA is a folded cascode with an NMOS input pair in weak inversion and no compensation
capacitor. The stators' 3 pF put a pole near 10 kHz in the feedback factor, and CF's zero near
360 kHz restores the phase, so the OTA is made fast and the loop crosses over at two to four
times that zero.

## Results

All figures below come from one run of `signoff run signoff/rhimex.toml`, the configuration
that `make test` runs, at the commit that planted the fault of the channel model. Its verdict
was SIGNOFF PASS. The core (OTA, CMFB, RF
and CF) is simulated from its extracted layout (wiring capacitance only), and the bias
generator, followers and demodulator from their schematic netlists with junction areas.
signoff words every verdict of this configuration "met on the schematic", because those three
blocks are not drawn. The channel model's rows compare
the model with these netlists.

The configuration holds the three corners of the specification, typical (tt, 3.3 V, 27 C), slow
(ss, wcs resistors and capacitors, 3.0 V, -40 C) and fast (ff, bcs, 3.6 V, 85 C), and three
crossings of its ranges that failed once and were mended: fast_cold (ff, bcs, 3.6 V, -40 C),
ss_bcs_hot (ss devices, bcs passives, 3.0 V, 85 C) and ff_wcs_cold (ff devices, wcs passives,
3.6 V, -40 C).

| Row | Limit | Typical | Slow | Fast | fast_cold | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|---|---|---|
| noise (zF/rtHz at 28.3 kHz) | at most 250 | 157.8 | 115.6 | 212.5 | 147.9 | 213.0 | 115.3 |
| noise_typical, stretch | at most 160 | 157.8 | | | | | |
| gain (mV/fF) | 1.6 to 4.0 | 2.60 | 3.77 | 1.70 | 2.27 | 1.70 | 3.77 |
| thd (dBc at 1.0 V peak) | at most -55 | -72.7 | -74.2 | -72.7 | -74.3 | -72.5 | -74.5 |
| phase_margin_dm (deg) | at least 55 | 93.5 | 95.5 | 77.3 | 94.0 | 76.0 | 95.1 |
| phase_margin_cm (deg) | at least 55 | 83.4 | 91.4 | 73.5 | 81.6 | 74.1 | 91.1 |
| offset, 3 sigma of 30 samples (mV) | within 30 | 8.2 | | | | | |
| psrr, worst of 30 samples, stretch (dB) | at least 60 | 68.6 | | | | | |
| supply_current (uA) | at most 40 | 18.9 | | | | | |
| supply_budget, stretch (uA) | at most 20 | 18.9 | | | | | |
| channel_typical (mV/fF) | 0.8 to 2.6 | 1.39 | | | | | |
| channel (mV/fF) | 0.8 to 2.6 | 1.39 | 1.95 | 0.93 | 1.29 | 0.92 | 2.00 |
| startup (us from the start of the ramp) | at most 200 | 9.7 | 9.9 | 10.4 | 9.7 | 10.2 | 9.8 |
| model_agreement (%) | within 5 | +0.34 | | | | | |
| dynamic_range, recorded, estimate (dB) | none | 116.5 | | | | | |

The project's own configuration adds six rows, all met in the same run:

| Own row | Limit | Worst | Where |
|---|---|---|---|
| noise_demod, the estimate after the demodulator (zF/rtHz) | at most 250 | 249.3 | ss_bcs_hot |
| phase_margin_dm_held (deg) | at least 60 | 76.0 | ss_bcs_hot |
| phase_margin_cm_held (deg) | at least 60 | 73.5 | fast |
| startup_level_p and startup_level_n, output against vcm after start-up (mV) | within 100 | -79.4 | ff_wcs_cold |
| sensor_orbit, change of the C1 - C2 amplitude over the chain run (%) | at most 1 | 0.17 | ss_bcs_hot |

We also keep the gain 5 % inside its limits (1.68 to 3.8 mV/fF), which every corner meets with
1.70 to 3.77. All three planted faults of this configuration are caught in the same run.

Figures printed by the same run that no row judges:

| Figure | Typical | Slow | Fast | fast_cold | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|---|---|
| OTA input noise, en_nv (nV/rtHz) | 24.7 | 20.1 | 28.6 | 18.8 | 30.2 | 18.8 |
| Noise fold over the odd harmonics, noise_fold | 1.076 | 1.066 | 1.082 | 1.083 | 1.083 | 1.065 |
| Odd harmonics that hold 99 % of the folded noise | 11 | 7 | 13 | 11 | 13 | 7 |
| Demodulated gain, demod_gain_mv_per_ff (mV/fF) | 1.39 | 1.96 | 0.93 | 1.28 | 0.92 | 1.97 |
| Full-scale demodulation error, fullscale_demod_error_pct (%) | -1.66 | -1.76 | -1.56 | -1.24 | -1.83 | -1.62 |
| Differential loop crossover (MHz) | 1.61 | 2.49 | 1.22 | 1.95 | 1.17 | 2.69 |
| 5 MOhm rhigh alone in .noise against 4kT/R | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |

The offset bench also runs the drive clock with no signal. Over the 30 mismatch samples at
typical the demodulated output reads -2.6 to +3.5 uV, which is -1.9 to +2.5 zF of C1 - C2.

Notes on these figures:
- The noise after the demodulator is an estimate from .noise of the linear front end, because
  ngspice has no periodic noise analysis and its devices are silent in transient. It folds the
  noise at the crossbar input over every odd harmonic up to the 199th, weighted 1/k, and fails
  unless the tail past the last one is under 1 %. The low-pass resistors' noise is added at
  baseband with the demodulated gain from a short clocked transient. It meets 250 zF/rtHz by
  0.8 % at fast and by 0.3 % at ss_bcs_hot.
- Each follower drives the crossbar through 25 kOhm of rppd with 40 pF to ground, one pole near
  100 kHz, so the amplifier noise near the loop crossover does not fold down with the carrier
  harmonics. With the smaller low-pass resistors it takes the demodulated gain about 16 % below
  the first cut's (1.39 against 1.66 mV/fF at typical in the chain row).
- The full-scale demodulation error compares the demodulated gain at 1.0 V peak with the gain at
  a tenth of it. At full scale the band limit draws up to about 3 uA from each follower, close
  to its 3 uA bias, and the gain falls by 1.2 to 1.8 %.
- The thd bench also prints thd_buffered_dbc, -17.3 to -19.3 dBc over the six corners. It is
  taken at the crossbar input, which carries the low-pass current chopped by the crossbar through
  the band limit, so its odd harmonics are the demodulator's switched load and not the followers'
  distortion. No row uses it.
- Start-up also requires both outputs to end within 100 mV of vcm, so an output stuck at a rail
  cannot pass as settled. The outputs end furthest from vcm at ff_wcs_cold (79 mV below), where
  the CMFB's common-mode error is largest.

The datasheet, doc/datasheet.rst, is generated with its plots by `make datasheet` from fresh
runs, and names the run and netlist level of every figure.

## Blocks

| Block | File | Ports |
|---|---|---|
| OTA | circuit/ota.spice | vdd vss inp inn outp outn cmc vbn vbp vcn vcp |
| CMFB | circuit/cmfb.spice | vdd vss fbp fbn vcm cmc vbp |
| Core | circuit/core.spice | vdd vss inp inn outp outn fbp fbn vcm vbn vbp vcn vcp |
| Bias | circuit/bias.spice | vdd vss iref vbn vbp vcn vcp |
| Buffer | circuit/buffer.spice | vdd vss in out vbp |
| Demodulator | circuit/demod.spice | vdd vss inp inn clk outp outn |
| Channel | circuit/channel.spice | vdd vss iref vcm clk inp inn outp outn demp demn |

The core keeps the OTA drains (outp, outn) apart from the feedback net (fbp, fbn) so that the
loop bench can cut both loops at the core. The channel joins them. The demodulator crosses its
inputs while clk is high, because the amplifier inverts and the sensor current is in phase with
the drive clock.

The sensor model, model/mems.va, is a Verilog-A mass-spring-damper compiled with OpenVAF, with
parallel-plate stators, smooth stoppers, a Lorentz force from the drive current and Q = 1000. It
starts on the steady orbit of a 10 uA square-wave drive at 28.3 kHz, so the bench must drive its
spring ends in antiphase around the rotor bias with exactly that current and bound the time step.

## Channel model

model/channel.va is a continuous-time Verilog-A model of the channel, compiled by OpenVAF. It has
the ports of the `channel` subcircuit, with the follower outputs bufp and bufn as two more.
- The OTA is a transconductance gm with an output resistance and one output pole, in the same
  fully differential feedback with RF and CF as the transistors, so the stators and the core's
  input capacitance set the feedback factor as they do there. An ideal CMFB holds the output
  common mode at vcm.
- The OTA input noise is a white and a flicker source, and RF carries its thermal noise.
- Each follower is a gain and a level shift behind its output resistance, with the band-limit
  capacitor at its output.
- The demodulator multiplies the follower outputs by tanh((v(clk) - vdd/2)/w) with w = 50 mV,
  which is 1 ns of the 20 ns clock edge. Each low-pass resistor carries its thermal noise, and
  its current is drawn from the follower that the smooth crossbar connects.

model/fit.py runs four short decks (model/decks/) on the blocks at the corner, through the
header and netlists that signoff gives the model bench, and fits every parameter:

| Parameter | Block run | Fit |
|---|---|---|
| RF, CF | core, fbp driven, inputs held | G + jwC of the feedback admittance from fdrive/3 to 3 fdrive |
| gm, rout | core, inputs driven, then an output current | output current per volt at 10 Hz, output admittance at 10 Hz less RF |
| cout (and so the GBW) | core with its follower load | output admittance less RF and CF from fdrive/3 to 3 fdrive |
| cin | core, inputs driven, outputs held | input current less RF and CF |
| white and flicker input noise | core as a unity-gain follower | .noise at fdrive and a decade below |
| follower gain, shift, rout, band-limit capacitor | buffer, unloaded | .op and .ac at 10 Hz, one pole fitted to the output impedance |
| low-pass resistor and capacitor | demodulator, crossbar held | one pole fitted to the output impedance |

CF comes out near 67 fF at typical, not the drawn 90 fF, because RF's body capacitance to the
substrate returns part of the feedback current to ground. Fitting at the carrier keeps that in
the model.

The model bench (`python3 -m model.bench`, a command bench of signoff/rhimex.toml) fits the
model, runs the chain deck with the sensor model around the transistors and again around the
model, and prints the fitted parameters with the agreement. It also runs .noise on the model with
the sensor at rest and folds the crossbar-input noise over the odd harmonics as the front-end
bench does. dr_db is the full scale, a carrier of 1.0 V peak at the OTA outputs at the corner's
model gain (383 fF of C1 - C2 at typical), over that noise in a 10 Hz bandwidth. It is an
estimate.

At typical the sign-off run above gives a demodulated output of 1.392 mV/fF on the model against
1.387 on the transistors (+0.34 %), 157.5 zF/rtHz of model input noise against 157.8 on the
transistors, and 116.5 dB of dynamic range. `make model CORNER=slow` and `CORNER=fast` print the
same record at the other corners, and doc/datasheet.rst tabulates all three.

The planted fault tail_mirror_ratio draws the tail-unit diode of the bias generator twice as
wide. The OTA tail then gets about half its current, the CMFB runs out of range, and the channel's
outputs leave vcm, so the transistors demodulate almost nothing. The fit, made with the core's
inputs held at 1.1 V, follows the slip: in the fault's run gm falls from 86.4 to 48.8 uS, the GBW
from 71.4 to 38.0 MHz, en at fdrive rises from 24.7 to 33.6 nV/rtHz and the core's output sits
1.0 V above vcm. The model still demodulates 1.38 mV/fF, and model_agreement catches the fault.

## Layout

The core is drawn by layout/core.tcl in Magic from the kit's device generators, and
layout/fix_resistors.py then adds the nSD and EXTBlock layers that Magic leaves off rhigh. The
NMOS devices sit in one row and the PMOS devices in another, with a channel of Metal3 tracks
between them, one a net. NMOS terminals rise to their track on Metal2 and PMOS terminals drop to
theirs on Metal4, and the p and n tracks are mirrored about fbp and fbn.

- The input pair is a common-centroid row ABBAABBA of its eight units (xm1a..d on inp, xm2a..d
  on inn), with a dummy at each end whose terminals are all on vss.
- The folding sinks, NMOS cascodes, folding sources and PMOS cascodes are placed as mirrored
  pairs, and so are the CMFB tails and pairs. Each CMFB input device has its own well, tied to
  its source.
- The two CF lie side by side after the input pair, top plates on inp and inn.
- RF is ten rhigh strips a side under the rows. RFp lies above a grounded tap strip and RFn
  below it, each with its input end next to the strip, so the segments with the largest
  antiphase swing are the farthest apart. The CMFB resistors are four strips each, further down.
- Every device has its own guard ring, and the substrate is tapped only to vss.

![Core layout](doc/core_layout.png)

The picture is rendered by `make render` (layout/render.py in KLayout) from the GDS that
`make layout` builds. It is generated, so it changes only when the layout does.

| Figure | Value | Run |
|---|---|---|
| Area (core.area_um2) | 21722 um2 | `signoff run signoff/core.toml` |
| Extracted wiring capacitance (core.wiring_fF) | 934 fF | `signoff run signoff/core.toml` |
| DRC, kit's KLayout deck | no error | `signoff run signoff/core.toml` |
| LVS, Magic and netgen | match | `signoff run signoff/core.toml` |
| Differential margin of the core alone (core_margin_dm, at least 60 deg) | 93.5, 95.5 and 77.3 deg at typical, slow and fast | `signoff run signoff/core.toml` |

signoff/core.toml judges the core alone, with the sensor at rest and 2 pF on each input and the
followers on the feedback net (benches/core_loop.sp). Its planted fault, input_gate_swap,
straps the gate of xm1c to inn, and LVS catches it. The CMFB polarity fault of
signoff/rhimex.toml swaps the CMFB drains in the schematic and in the layout together, because
the benches simulate the layout.

## Crossings

Each block's shortest bench (loop, frontend, thd, startup, supply and chain) was run once, outside
CI, at seven crossings of the specification's ranges: slow and hot, fast and cold, fast and hot at
3.0 V, ss devices with bcs passives at both temperature ends, and ff devices with wcs passives at
both ends. `make crossings` runs them from crossings/rhimex.toml, which includes the project's
configuration, and writes doc/crossings.rst, the generated table of every case's figures and
signoff's verdicts. Each case is one nominal run, so the psrr row, which is judged over mismatch
samples, is printed there but not judged.

The first run met every row but three cases. The thd bench at fast_cold and one supply sample at
ff_wcs_cold stopped on a time step at a clock edge, which gear integration with reltol=1e-4 for
every bench mended. The estimate after the demodulator read 265 zF/rtHz at ss_bcs_hot, which the
band limit before the crossbar mended. These three cases are now corners of
signoff/rhimex.toml. In the last `make crossings` run, on the extracted core, every binding and
own row is met at every case. The stretch row noise_typical is shown missed at the hot cases,
because `--corner` also applies this typical-only row there.

## Use

| Command | What it does |
|---|---|
| `make` | compiles the sensor and channel models into build/osdi/ |
| `make bench CORNER=slow` | chain bench: sensor model, whole channel, demodulated output per fF |
| `make noise CORNER=fast` | front-end bench: .noise converted to zF/rtHz at 28.3 kHz |
| `make layout` | draws the core, then DRC, LVS and extraction (`signoff run signoff/core.toml`), prints its area and wiring capacitance, and reruns the loop and front-end benches at typical |
| `make render` | renders doc/core_layout.png from the built GDS |
| `make test` | builds the core's GDS, runs the measurement tests, then `signoff run` on each configuration in signoff/, then the open items |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and corner ranges (crossings/rhimex.toml, outside CI), then doc/crossings.rst |
| `make model CORNER=slow` | fits the channel model at the corner, runs the chain on the transistors and on the model, and prints the fitted parameters with the agreement |
| `make model-sweep CORNER=typical` | demodulated output from 1 fF of C1 - C2 to full scale on the model, with three transistor points (model/sweep.toml, outside CI), into build/model/CORNER/sweep.csv |
| `make datasheet` | the model sweep, both sign-off configurations afresh, the curve benches of datasheet/rhimex.toml and the model at typical, slow and fast, then doc/datasheet.rst and its plots |

The project needs ngspice 45, OpenVAF, Magic, Netgen, KLayout, the IHP SG13G2 PDK under $PDK_ROOT,
Python 3 with numpy, scipy, matplotlib and pytest (`python3 -m pip install numpy scipy matplotlib pytest`),
and `signoff`, the sign-off tool of the machine image. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure stands in signoff/pending, which `make test` prints. CI runs `.ci/run`, which installs
the Python packages and calls `make test`.

## Open items

signoff/pending lists what is not met or not built, and it is empty: every row of the
specification is met and every part is built. The four planted faults are in tests/faults/:
a swap of the demodulator's phases, which the channel_typical row catches, a CMFB polarity swap,
which the startup row catches, the tail mirror slip, which model_agreement catches, and the input
gate strap of the layout, which LVS catches. The design
review is kept in doc/design_review.rst and the design failures in doc/failures.rst.
