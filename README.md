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

All figures below come from one run of `make test` (`signoff run signoff/rhimex.toml`) on the
schematic netlists with estimated wire loads. No layout is drawn yet, so nothing here is
extracted, and the channel model does not exist yet. Corners: typical (tt, 3.3 V, 27 C), slow
(ss, wcs resistors and capacitors, 3.0 V, -40 C) and fast (ff, bcs, 3.6 V, 85 C).

| Row | Limit | Typical | Slow | Fast | Netlist |
|---|---|---|---|---|---|
| noise (zF/rtHz at 28.3 kHz) | at most 250 | 157.6 | 115.5 | 212.2 | schematic |
| noise_typical, stretch | at most 160 | 157.6 | | | schematic |
| gain (mV/fF) | 1.6 to 4.0 | 2.61 | 3.80 | 1.71 | schematic |
| thd (dBc at 1.0 V peak) | at most -55 | -67.5 | -69.0 | -67.6 | schematic |
| phase_margin_dm (deg) | at least 55 | 90.7 | 98.2 | 63.3 | schematic |
| phase_margin_cm (deg) | at least 55 | 84.2 | 89.2 | 77.2 | schematic |
| offset, 3 sigma of 30 samples (mV) | within 30 | 6.0 | | | schematic |
| psrr, worst of 30 samples, stretch (dB) | at least 60 | 77.8 | | | schematic |
| supply_current (uA) | at most 40 | 17.9 | | | schematic |
| supply_budget, stretch (uA) | at most 20 | 17.9 | | | schematic |
| channel_typical (mV/fF) | 0.8 to 2.6 | 1.66 | | | schematic and sensor model |
| channel (mV/fF) | 0.8 to 2.6 | 1.66 | 2.40 | 1.09 | schematic and sensor model |
| startup (us) | at most 200 | 0.0 | 0.0 | 0.4 | schematic |
| model_agreement (%) | within 5 | not run | | | channel model not built |
| dynamic_range, recorded (dB) | none | not run | | | channel model not built |

The project's own configuration adds four rows to these, all met in the same run: the
differential margin held to 60 degrees on the schematic (63.3 at fast), both outputs ending
within 100 mV of vcm after start-up (12 mV worst, at slow), and the sensor model's C1 - C2
amplitude changing by at most 1 % over the chain run (0.16 % worst, at fast).

Figures printed by the same run that no row judges:

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| OTA input noise, en_nv (nV/rtHz) | 24.7 | 20.1 | 28.6 |
| Noise after the demodulator, noise_demod_zf, an estimate (zF/rtHz) | 195 | 140 | 263 |
| THD at the follower outputs, thd_buffered_dbc (dBc) | -28.2 | -29.8 | -26.9 |
| Full-scale demodulation error, fullscale_demod_error_pct (%) | 0.009 | 0.014 | 0.021 |
| Differential loop crossover (MHz) | 0.95 | 1.66 | 0.82 |
| 5 MOhm rhigh alone in .noise against 4kT/R | 1.00 | 1.00 | 1.00 |

Notes on these figures:
- The noise after the demodulator is an estimate from .noise of the linear front end, because
  ngspice has no periodic noise analysis and its devices are silent in transient. It folds the
  front end's output noise at the odd harmonics and adds the low-pass resistors' noise at
  baseband. At the fast corner it is 263 zF/rtHz, above the 250 of the front-end row, which it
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

## Use

| Command | What it does |
|---|---|
| `make` | compiles the sensor model to build/osdi/mems.osdi |
| `make bench CORNER=slow` | chain bench: sensor model, whole channel, demodulated output per fF |
| `make noise CORNER=fast` | front-end bench: .noise converted to zF/rtHz at 28.3 kHz |
| `make test` | measurement tests, then `signoff run` on each configuration in signoff/, then the open items |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and corner ranges (crossings/rhimex.toml, outside CI), then doc/crossings.rst |
| `make layout`, `make model`, `make datasheet` | not built yet, they stop with an error |

The project needs ngspice 45, OpenVAF, the IHP SG13G2 PDK under $PDK_ROOT, Python 3 with numpy
and pytest, and `signoff`, the sign-off tool of the machine image. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure stands in signoff/pending, which `make test` prints. CI runs `.ci/run`, which installs
the Python packages and calls `make test`.

## Open items

signoff/pending lists what is not met or not built, among them the drawn core with its DRC, LVS
and extracted re-simulation, the channel model and its agreement row, two of the four planted
faults and the runs at the crossings of the specification's ranges. The planted faults in
tests/faults/ are a swap of the demodulator's phases, which the channel_typical row catches, and
a CMFB polarity swap, which the startup row catches. The design review is kept in
doc/design_review.rst and the design failures in doc/failures.rst.
