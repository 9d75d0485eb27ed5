# Rhimex

Rhimex is a microwatt capacitive read-out channel for a Lorentz-force MEMS magnetometer on IHP
SG13G2. The sensor's two stators sit on the inputs of a continuous-time fully differential
transresistance amplifier. The rotor is biased 3.0 V above the input common mode, so a change of
C1 - C2 at the 28.3 kHz resonance becomes a current that RF (4.9 MOhm of rhigh) turns into a
differential voltage. PMOS source followers buffer the amplifier outputs, and a square-wave
demodulator clocked by the drive clock folds the carrier down to a voltage that an rppd and
cap_cmim low-pass smooths. Gain and noise are stated per fF of C1 - C2.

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
that `make test` runs, with the core extracted from its layout (wiring capacitance only) and
the bias generator, followers and demodulator as schematic netlists with junction areas. The
channel model does not exist yet. Corners: typical (tt, 3.3 V, 27 C), slow (ss, wcs resistors
and capacitors, 3.0 V, -40 C) and fast (ff, bcs, 3.6 V, 85 C).

| Row | Limit | Typical | Slow | Fast | Netlist |
|---|---|---|---|---|---|
| noise (zF/rtHz at 28.3 kHz) | at most 250 | 157.8 | 115.6 | 212.5 | extracted core |
| noise_typical, stretch | at most 160 | 157.8 | | | extracted core |
| gain (mV/fF) | 1.6 to 4.0 | 2.60 | 3.77 | 1.70 | extracted core |
| thd (dBc at 1.0 V peak) | at most -55 | -68.0 | -70.3 | -67.2 | extracted core |
| phase_margin_dm (deg) | at least 55 | 92.6 | 92.5 | 77.7 | extracted core |
| phase_margin_cm (deg) | at least 55 | 80.8 | 90.4 | 68.9 | extracted core |
| offset, 3 sigma of 30 samples (mV) | within 30 | 6.3 | | | extracted core |
| psrr, worst of 30 samples, stretch (dB) | at least 60 | 68.6 | | | extracted core |
| supply_current (uA) | at most 40 | 17.9 | | | extracted core |
| supply_budget, stretch (uA) | at most 20 | 17.9 | | | extracted core |
| channel_typical (mV/fF) | 0.8 to 2.6 | 1.65 | | | extracted core and sensor model |
| channel (mV/fF) | 0.8 to 2.6 | 1.65 | 2.38 | 1.08 | extracted core and sensor model |
| startup (us) | at most 200 | 0.0 | 0.0 | 0.3 | extracted core |
| model_agreement (%) | within 5 | not run | | | channel model not built |
| dynamic_range, recorded (dB) | none | not run | | | channel model not built |

The project's own configuration adds five rows to these, all met in the same run: both loop
margins held to 60 degrees (77.7 differential and 68.9 common mode, both at fast), both outputs
ending within 100 mV of vcm after start-up (12 mV worst, at slow), and the sensor model's
C1 - C2 amplitude changing by at most 1 % over the chain run (0.16 % worst, at fast). We also
keep the gain 5 % inside its limits (1.68 to 3.8 mV/fF), which the slow and fast corners meet
with 3.77 and 1.70.

Figures printed by the same run that no row judges:

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| OTA input noise, en_nv (nV/rtHz) | 24.7 | 20.1 | 28.5 |
| Noise after the demodulator, noise_demod_zf, an estimate (zF/rtHz) | 190 | 136 | 260 |
| THD at the follower outputs, thd_buffered_dbc (dBc) | -28.1 | -29.7 | -26.8 |
| Full-scale demodulation error, fullscale_demod_error_pct (%) | 0.004 | -0.003 | 0.018 |
| Differential loop crossover (MHz) | 1.71 | 2.60 | 1.27 |
| 5 MOhm rhigh alone in .noise against 4kT/R | 1.00 | 1.00 | 1.00 |

Notes on these figures:
- The noise after the demodulator is an estimate from .noise of the linear front end, because
  ngspice has no periodic noise analysis and its devices are silent in transient. It folds the
  front end's output noise at the odd harmonics and adds the low-pass resistors' noise at
  baseband. At the fast corner it is 260 zF/rtHz, above the 250 of the front-end row, which it
  does not judge.
- The follower THD is the demodulator's square-wave load current through the followers' 1/gm
  (22 to 29 kOhm). That error is in phase with the clock and proportional to the signal, so the
  demodulated mean keeps it as a gain change, which the chain row includes.
- Start-up also requires both outputs to end within 100 mV of vcm, so an output stuck at a rail
  cannot pass as settled.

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
| Differential margin of the core alone (core_margin_dm, at least 60 deg) | 95.4, 95.5 and 80.6 deg at typical, slow and fast | `signoff run signoff/core.toml` |

signoff/core.toml judges the core alone, with the sensor at rest and 2 pF on each input and the
followers on the feedback net (benches/core_loop.sp). Its planted fault, input_gate_swap,
straps the gate of xm1c to inn, and LVS catches it. The CMFB polarity fault of
signoff/rhimex.toml swaps the CMFB drains in the schematic and in the layout together, because
the benches simulate the layout.

At the crossing of ss devices with bcs passives at 3.0 V and 85 C, a configuration outside CI
(build/crossing.toml, which includes signoff/rhimex.toml and adds that corner) reads 76.5 deg
for the differential loop and 69.6 deg for the CMFB loop on the extracted core.

## Use

| Command | What it does |
|---|---|
| `make` | compiles the sensor model to build/osdi/mems.osdi |
| `make bench CORNER=slow` | chain bench: sensor model, whole channel, demodulated output per fF |
| `make noise CORNER=fast` | front-end bench: .noise converted to zF/rtHz at 28.3 kHz |
| `make layout` | draws the core, then DRC, LVS and extraction (`signoff run signoff/core.toml`), prints its area and wiring capacitance, and reruns the loop and front-end benches at typical |
| `make render` | renders doc/core_layout.png from the built GDS |
| `make test` | builds the core's GDS, runs the measurement tests, then `signoff run` on each configuration in signoff/, then the open items |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and corner ranges (crossings/rhimex.toml, outside CI), then doc/crossings.rst |
| `make model`, `make datasheet` | not built yet, they stop with an error |

The project needs ngspice 45, OpenVAF, Magic, KLayout, the IHP SG13G2 PDK under $PDK_ROOT,
Python 3 with numpy and pytest, and `signoff`, the sign-off tool of the machine image. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure stands in signoff/pending, which `make test` prints. CI runs `.ci/run`, which installs
the Python packages and calls `make test`.

## Open items

signoff/pending lists what is not met or not built: the channel model and its agreement row, the
circuit fault that must move a figure of the model, the datasheet and the runs at the crossings
of the specification's ranges. Three of the four planted faults are in tests/faults/: a swap of
the demodulator's phases, which the channel_typical row catches, a CMFB polarity swap, which the
startup row catches, and the input gate strap of the layout, which LVS catches. The design
review is kept in doc/design_review.rst and the design failures in doc/failures.rst.
