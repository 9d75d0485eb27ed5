# Rhimex

Rhimex is a microwatt capacitive read-out channel for a Lorentz-force MEMS magnetometer on IHP
SG13G2. The sensor's two stators sit on the inputs of a continuous-time fully differential
transresistance amplifier. The rotor is biased 3.0 V above the input common mode, so a change of
C1 - C2 at the 28.3 kHz resonance becomes a current that RF (4.9 MOhm of rhigh) turns into a
differential voltage. PMOS source followers buffer the amplifier outputs through a band limit
near 90 kHz, and a square-wave demodulator clocked by the drive clock folds the carrier down to
a voltage that an rppd and cap_cmim low-pass smooths. Gain and noise are stated per fF of
C1 - C2.

The drive frequency must sit on the sensor's resonance, which is not known to better than a few
percent before it is measured. At start-up and on request, a resonance finder kicks the sensor
through the stators, counts the period of its free ring-down against a 4 MHz reference in 1.2 V
logic, and sets the drive generator to it.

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

```
 clk_ref (4 MHz) ─┐    ┌────────────────────── finder logic (SystemVerilog, 1.2 V) ─────────────────────┐
 rst_n, start ────┼───▶│ sequencer: hold drive and demclk, kick, wait, count, set the period, done/fail │
                  │    │ period estimator over M rising and M falling edges                            │
                  │    │ drive generator: half-period counter and fraction ── drive, drive_en, demclk  │
                  │    └───────┬───────────────┬────────────────┬──────────────────────▲───────────────┘
                  │        level up        level up          level up              level down
                  │      drive, drive_en     demclk       kick_p, kick_n, cmp_en      ring
                  │           │                │                │                      │
              sensor drive ◀──┘   channel clk ◀┘   kick switches at inp, inn    comparator ◀── bufp, bufn
```

The OTA is a folded cascode with an NMOS input pair in weak inversion and no compensation
capacitor. The stators' 3 pF put a pole near 10 kHz in the feedback factor, and CF's zero near
360 kHz restores the phase, so the OTA is made fast and the loop crosses over at two to four
times that zero.

## Modes

In normal operation the drive generator runs at the period held in the logic, drive_en is high,
the sensor's Lorentz drive and the demodulator clock (demclk) follow it, the kick switches are
open and the comparator is off. Only the start synchroniser, the two low bits of the generator's
counter and the three clock gates see every edge of the 4 MHz reference. The counter's upper bits
step once in four cycles, on a borrow from the low ones, the output flip-flop and the fraction
once each half period, and the rest of the logic not at all. While the
reset is asserted every logic output is low, so the drive is off. drive_en rises at the first
reference edge after the release, and the generator starts at the nominal period, 28.3 kHz.

The generator counts half periods of the reference. Each half period lasts the integer part of
half the period or one cycle more, as the carry of a fraction accumulator stepped once each half
period decides, so the mean period is the one held to 16 fractional bits of a reference cycle.

A rising edge on start begins a find:
1. drive_en falls and drive and demclk are held low, so only the sensor moves the followers.
2. The kick switches pull the stators apart in antiphase for 4 nominal periods. While kick_p
   is high inp goes to vss and inn is held at vcm, and while kick_n is high the reverse.
3. The comparator is enabled and the logic waits 8 nominal periods for the amplifier to
   recover.
4. The logic counts reference cycles over M rising and M falling edges of the comparator
   output (M = 256), ignoring any edge within a quarter of a nominal period of the last.
5. The window's sum is the difference of the sums of the edge times in its second and first
   halves, for rising and falling edges together, so a DC offset at the comparator cancels. It
   equals the period times M^2/2, so the period is the sum shifted right, with no divider.
6. A period within 28.3 kHz +/- 5 % is loaded. The generator then restarts from the ring's
   peak, the midpoint of the last rising edge and the falling edge after it, less the 1.5
   reference cycles that an edge takes through the synchroniser on average and 5.5 cycles
   more. Once the crossbar chops, the low-pass behind it no longer loads the band limit at the
   carrier, and the ring at the crossbar input moves about 12.5 degrees earlier than the
   comparator saw it during the count. The comparator's delay adds 1 to 3 degrees. demclk
   then rises at the ring's peaks as the crossbar sees them, so the ring lies in quadrature
   with demclk and demodulates to little. done rises with drive_en.
7. A period out of range, or fewer than M edges of each kind within M + M/4 nominal periods,
   keeps the previous period and raises fail. drive and demclk resume at the previous period.

A start during the kick burst lets the burst run on. A start after it restarts only the wait and
the count, with no second kick, so that a new burst never meets the first ring at an arbitrary
phase. A find with the product window takes about 9 ms.

## Results

All figures below come from the sign-off runs of one `make datasheet JOBS=6` on a clean clone of
the commit that drew the signal path (8c9a746). It ran `signoff run` on every configuration, the
specification's rows of signoff/rhimex.toml in 40 min on 8 cores shared with design runs. signoff/core.toml,
signoff/bias.toml, signoff/buffer.toml and signoff/demod.toml ended SIGNOFF PASS and
signoff/rhimex.toml SIGNOFF OPEN, every failure standing in signoff/pending. The core (OTA, CMFB,
RF and CF), the bias generator, the followers and the demodulator are simulated from their
extracted layouts (wiring capacitance only). The kick switches, the comparator and the level
shifters are still simulated from their schematic netlists with junction areas, so signoff words
the rows of the benches that hold them "met on the schematic". The finder logic runs as RTL in
Icarus, and as its routed netlist in the flow's bench. The channel model's rows compare the model
with these netlists. The later commit that gathered the layout scripts' shared primitives into
layout/draw.tcl left every GDS as it was: KLayout's layout comparison found each block's GDS, and
the GDS of each planted layout fault, equal to those built at 8c9a746.

The configuration holds the three corners of the specification, typical (tt, 3.3 V, 27 C,
vddl 1.2 V), slow (ss, wcs resistors and capacitors, 3.0 V, -40 C, vddl 1.08 V) and fast (ff,
bcs, 3.6 V, 85 C, vddl 1.32 V), and two crossings of its ranges that failed once and were
mended: ss_bcs_hot (ss devices, bcs passives, 3.0 V, 85 C) and ff_wcs_cold (ff devices, wcs
passives, 3.6 V, -40 C).

| Row | Limit | Typical | Slow | Fast | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|---|---|
| noise (zF/rtHz at 28.3 kHz) | at most 250 | 157.7 | 115.6 | 212.4 | 212.9 | 115.3 |
| noise_typical, stretch | at most 160 | 157.7 | | | | |
| gain (mV/fF) | 1.6 to 4.0 | 2.60 | 3.78 | 1.70 | 1.70 | 3.78 |
| thd (dBc at 1.0 V peak) | at most -55 | -65.7 | -67.1 | -65.7 | -65.3 | -67.7 |
| phase_margin_dm (deg) | at least 55 | 93.1 | 95.4 | 75.8 | 74.3 | 94.9 |
| phase_margin_cm (deg) | at least 55 | 74.8 | 81.5 | 67.1 | 68.0 | 81.0 |
| offset, 3 sigma of 30 samples (mV) | within 30 | -4.9 to +4.6 | | | | |
| psrr, worst of 30 samples, stretch (dB) | at least 60 | 75.5 | | | | |
| supply_current, readout with the finder idle (uA) | at most 40 | 19.5 | | | | |
| supply_budget, stretch, vdd alone (uA) | at most 20 | 19.5 | | | | |
| channel_typical (mV/fF) | 0.8 to 2.6 | 1.45 | | | | |
| channel (mV/fF) | 0.8 to 2.6 | 1.45 | 2.04 | 0.96 | 0.95 | 2.08 |
| startup (us from the start of the ramp) | at most 200 | 9.7 | 9.9 | 10.3 | 9.7 | 9.8 |
| model_agreement (%) | within 5 | -0.01 | | | | |
| dynamic_range, recorded, estimate (dB) | none | 116.6 | | | | |
| finder_typical (Hz) | within 2 | +0.05 | | | | |
| finder (Hz) | within 2 | +0.05 | -0.07 | -0.02 | +0.01 | +0.05 |
| finder_rtl, failed checks | 0 | 0 | | | | |
| finder_reset, unknown outputs | 0 | 0 | | | | |
| finder_slack_slow, worst slack after routing, slow library, 5 % derate (ns) | at least 0 | 0.32 | | | | |
| finder_slack_fast, the same at the fast library (ns) | at least 0 | 0.10 | | | | |
| finder_route, violations after detailed routing | 0 | 0 | | | | |

The supply_budget row counts vdd alone: with the logic's 2.90 uA from vddl in normal operation the
readout draws 22.4 uA, over the 20 uA budget.

The project's own configuration adds these rows:

| Own row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| noise_demod, the estimate after the demodulator (zF/rtHz) | at most 250 | 247.0 | ss_bcs_hot | met |
| noise_demod_held (zF/rtHz) | at most 237 | 247.0 | ss_bcs_hot | open, 245.8 at fast |
| offset_held, 3 sigma of 30 samples (mV) | within 6 | -4.9 | typical | met |
| psrr_nominal, without mismatch (dB) | at least 75 | 101.2 | typical | met |
| psrr_mirror, worst of 30 samples (dB) | at least 75 | 75.5 | typical, sample 15 | met |
| phase_margin_dm_held (deg) | at least 60 | 74.3 | ss_bcs_hot | met |
| phase_margin_cm_held (deg) | at least 60 | 67.1 | fast | met |
| startup_level_p and startup_level_n, output against vcm after start-up (mV) | within 100 | -78.4 | ff_wcs_cold | met |
| sensor_orbit, change of the C1 - C2 amplitude over the chain run (%) | at most 1 | 0.17 | ss_bcs_hot | met |
| finder_reset_drive, failed checks after reset | 0 | 0 | | met |
| sequencing_kick_p, _kick_n, _enable, _clk, _drive and _drive_en, highest voltage with vddl absent and then ramped (V) | at most 0.3 | 1.1e-7 | fast | met |
| finder_gates, failed checks of finder_rtl on the routed netlist | 0 | 0 | typical | met |
| finder_idle, the logic's vddl current in normal operation (uA) | at most 1 | 2.90 | typical | open |
| finder_ring, ring at the start of the count on transistors (fF), added after the run above | 50 to 120 | 89.0 to 91.2 | ss_bcs_hot, ff_wcs_cold | met in CI |
| finder_search_error, worst of the three product-window finds (Hz) | within 1 | -0.17 | typical | met |
| finder_search_time, longest find (ms) | at most 15 | 9.93 | fast | met |
| finder_search_ring_min and _ring_max, ring at the start of the count (fF) | 50 to 120 | 79.8 to 103.0 | slow | met |
| finder_search_residual, demodulated output after done (fF of C1 - C2) | at most 3.8 | 2.40 | slow | met |

The finder_search rows are judged at typical, slow and fast. finder_ring was added after the run
above and judges the ring_ff that the find bench printed there, 89.0 to 91.2 fF over the five
corners. Each drawn block's own configuration
adds one row on that block alone, judged on its extracted layout at typical, slow and fast (see
Layout). We also keep the gain 5 % inside its limits (1.68 to 3.8 mV/fF), which every corner
meets with 1.70 to 3.78. All four planted faults of this configuration are caught in the same run,
and the layout fault of each drawn block in its own run. The finder_rising_only fault made
17 of finder_rtl's checks fail. No operating point of this run fell back on ngspice's
transient, and core_loop's margin (core_margin_dm) is 92.5, 95.4 and 74.8 deg at typical, slow
and fast.

### Before and after drawing

These rows moved when the bias generator, the followers and the demodulator were drawn. Before is
the CI run of 5115387 as this file stated it, with those three blocks on their schematics and the
estimated wire loads of the demodulator, and after is the run above.

| Row | Where | Before | After | Why it moved |
|---|---|---|---|---|
| thd (dBc) | typical, slow, fast, ss_bcs_hot, ff_wcs_cold | -64.7, -66.2, -64.7, -64.4, -66.6 | -65.7, -67.1, -65.7, -65.3, -67.7 | bias units and demodulator wiring |
| phase_margin_dm (deg) | typical, fast, ss_bcs_hot | 91.9, 74.0, 72.8 | 93.1, 75.8, 74.3 | bias units |
| offset, 3 sigma of 30 samples (mV) | typical | 5.9 | -4.9 to +4.6 | the samples are dealt afresh |
| psrr, worst of 30 samples (dB) | typical | 74.6 | 75.5 | the samples are dealt afresh |
| supply_current (uA) | typical | 18.9 | 19.5 | bias units |
| channel (mV/fF) | typical, slow | 1.44, 2.03 | 1.45, 2.04 | demodulator wiring |
| model_agreement (%) | typical | +0.22 | -0.01 | bias units, and the model's output limit |
| finder (Hz) | typical, slow, fast, ss_bcs_hot | -0.05, +0.17, +0.01, -0.04 | +0.05, -0.07, -0.02, +0.01 | every block after the core |
| noise_demod (zF/rtHz) | fast, ss_bcs_hot | 246.2, 247.3 | 245.8, 247.0 | demodulator wiring |
| finder_search_residual (fF) | typical | 1.04 | 1.05 | the model's output limit and the drawn blocks |

The other rows moved by a few tenths of their unit at most, startup at ss_bcs_hot by the most
(10.2 to 9.7 us). The NMOS mirror of the
bias generator is now drawn in units of one size, so its 0.5 uA branch mirrors exactly half of the
reference, about 3.4 % more than the single device did, and every bias current rose with it. The
extracted wiring of the demodulator replaced its estimated wire loads (filterp and filtern read
24 fF against the 5 fF estimated, each clock phase net 30 to 71 fF against 10 fF).

Figures printed by the same run that no row judges:

| Figure | Typical | Slow | Fast | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|---|
| OTA input noise, en_nv (nV/rtHz) | 24.4 | 20.0 | 28.2 | 29.9 | 18.6 |
| Noise fold over the odd harmonics, noise_fold | 1.082 | 1.071 | 1.089 | 1.090 | 1.070 |
| Odd harmonics that hold 99 % of the folded noise | 11 | 9 | 15 | 15 | 9 |
| Demodulated gain, demod_gain_mv_per_ff (mV/fF) | 1.45 | 2.05 | 0.97 | 0.96 | 2.05 |
| Full-scale demodulation error, fullscale_demod_error_pct (%) | -1.84 | -1.89 | -1.74 | -1.92 | -1.67 |
| Differential loop crossover (MHz) | 1.62 | 2.53 | 1.22 | 1.15 | 2.78 |
| 5 MOhm rhigh alone in .noise against 4kT/R | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| Follower outputs against their expected level at the operating point, follower_level_p_mv (mV) | 0.00 | -0.01 | 0.00 | -0.03 | 0.07 |
| Ring at the start of the count, ring_ff (fF of C1 - C2) | 90.9 | 90.5 | 90.0 | 89.0 | 91.2 |
| Amplifier recovery after the kick, recovery_us (us) | 6.4 | 14.0 | 3.9 | 4.3 | 9.0 |
| Comparator current while enabled, comparator_ua (uA) | 1.68 | 0.96 | 2.92 | 1.78 | 0.91 |
| Ring edges counted, edges | 128 | 128 | 128 | 128 | 128 |
| Find from start to done, find_ms (ms, M = 64) | 2.65 | 2.65 | 2.65 | 2.65 | 2.65 |

finder_rtl ran 25 finds with M = 256. The 21 that must succeed erred by -0.20 to +0.06 Hz, and
demclk's edges lay -1.4 to +2.4 degrees from the extrema of the ring as the chopping crossbar
sees it (12.5 degrees ahead of the model comparator's input) after done. The four that must fail
(7 % above and below nominal, a sensor that does not ring, and a ring held under a 10 mV offset)
raised fail and kept the period. No clock edge reached the gated logic over 200 drive periods of
normal operation. finder_reset counted no unknown output at eight points around reset and
measured the drive at 28300.05 Hz over 2000 periods, where the bench resolves one reference cycle.

The offset bench also runs the drive clock with no signal. Over the 30 mismatch samples at
typical the demodulated output reads -1.33 to +1.75 zF of C1 - C2.

Notes on these figures:
- The noise after the demodulator is an estimate from .noise of the linear front end, because
  ngspice has no periodic noise analysis and its devices are silent in transient. It folds the
  noise at the crossbar input over every odd harmonic up to the 199th, weighted 1/k, and fails
  unless the tail past the last one is under 1 %. Its carrier part is referred to the rms of
  C1 - C2, as the noise row is, so an ideal demodulator would leave the front-end figure unchanged.
  Referred to the peak amplitude of C1 - C2, the unit of demod_gain_mv_per_ff, that part is sqrt 2
  larger. The low-pass resistors' noise is added at baseband with the demodulated gain from a
  short clocked transient. It meets 250 zF/rtHz by 1.7 % at fast and by 1.2 % at ss_bcs_hot, and
  misses the 237 that noise_demod_held asks.
- Each follower drives the crossbar through 25 kOhm of rppd. The band limit is 18 pF across the
  crossbar inputs with 4 pF from each of them to ground, one differential pole near 90 kHz, so
  the amplifier noise near the loop crossover does not fold down with the carrier harmonics.
- The full-scale demodulation error compares the demodulated gain at 1.0 V peak with the gain at
  a tenth of it. At full scale the band limit draws up to about 3 uA from each follower, close
  to its 3 uA bias, and the gain falls by 1.7 to 1.9 %.
- The thd bench also prints thd_buffered_dbc, -17.9 to -19.8 dBc over the five corners. It is
  taken at the crossbar input, which carries the low-pass current chopped by the crossbar through
  the band limit, so its odd harmonics are the demodulator's switched load and not the followers'
  distortion. No row uses it. The follower's 30 um2 gate carries part of that load back to the
  amplifier outputs, which is why thd reads -65 to -68 dBc and not the -72 to -75 dBc of the
  10 um2 follower before.
- The front-end bench fails unless each follower output sits within 0.1 V of the level of a
  follower held at the common mode, moved with the amplifier output, so an operating point with a
  follower off cannot pass as a low noise figure.
- Start-up also requires both outputs to end within 100 mV of vcm, so an output stuck at a rail
  cannot pass as settled. The outputs end furthest from vcm at ff_wcs_cold (78 mV below), where
  the CMFB's common-mode error is largest.
- finder.error_hz is the frequency of the period that the logic loads, less the ring frequency
  of the sensor model taken from its capacitance monitor over the count window of the same run.
  The resonance parameter is 1.5 % above nominal, and gear integration puts the simulated ring
  near 28712 to 28727 Hz. The ring is about 90 fF when the count starts, and the comparator
  current is the readout's supply current during the count less that of the normal operation
  just before the find.

### Offset over 300 samples

A 3 sigma from 30 samples scatters by about 14 %, and extraction deals the samples afresh, because
the extracted blocks list their devices in another order and the bias adds dummies. We therefore
ran the offset bench once with 300 samples before drawing and once after, as design runs outside
CI (`signoff sim signoff/rhimex.toml offset --corner typical --samples 300`):

| Run | Tree | 3 sigma bounds (mV) | sigma (mV) |
|---|---|---|---|
| before drawing | commit 77aa7b0, the core alone drawn | -4.92 to +4.72 | 1.61 |
| after drawing | commit e82134f, the core, bias, followers and demodulator drawn | -4.27 to +4.21 | 1.41 |

The deal of 30 samples in CI reads -4.88 to +4.63 mV, 14 % beyond the 300-sample bounds after
drawing, and the 5.9 mV of the last deal before drawing lay 20 % beyond its own. The held row's
6 mV stands 41 % beyond the 300-sample 3 sigma of the drawn channel, about three times the scatter
of a 30-sample deal, so no margin was added in the circuit. The demodulated output with no signal
reads -2.33 to +2.73 zF of C1 - C2 over the 300 samples before drawing and -1.33 to +2.66 zF
after.

The datasheet, doc/datasheet.rst, is generated with its plots by `make datasheet` from fresh
runs and names the run and netlist level of every figure. Its committed copy comes from the run
above. datasheet/build.py gathers the figures and draws the plots, and the text is the template
datasheet/datasheet.rst.j2. The generator and crossings/table.py read signoff's run folders
through measure/runs.py alone.

## Blocks

| Block | File | Ports |
|---|---|---|
| OTA | circuit/ota.spice | vdd vss inp inn outp outn cmc vbn vbp vcn vcp |
| CMFB | circuit/cmfb.spice | vdd vss fbp fbn vcm cmc vbp |
| Core | circuit/core.spice | vdd vss inp inn outp outn fbp fbn vcm vbn vbp vcn vcp |
| Bias | circuit/bias.spice | vdd vss iref vbn vbp vcn vcp |
| Buffer | circuit/buffer.spice | vdd vss in out vbp |
| Demodulator | circuit/demod.spice | vdd vss inp inn clk outp outn |
| Channel | circuit/channel.spice | vdd vss iref vcm clk inp inn outp outn demp demn bufp bufn |
| Kick switches | circuit/kick.spice | vdd vss inp inn kick_p kick_n vcm |
| Ring comparator | circuit/comparator.spice | vdd vss inp inn enable out |
| Level shifter up | circuit/level_up.spice | vdd vddl vss in out |
| Level shifter down | circuit/level_down.spice | vdd vddl vss in out |
| Readout | circuit/readout.spice | see below |
| Finder logic | rtl/finder.sv | clk_ref rst_n start ring, drive drive_en demclk kick_p kick_n cmp_en done fail period[23:0] |

The readout is the top of the analog side. It holds the channel, the kick switches on inp and
inn, the comparator on bufp and bufn, and a level shifter on every signal between the 1.2 V
logic and the 3.3 V blocks.

| Readout pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply |
| vddl | supply | 1.08 to 1.32 V | logic supply of the level shifters' logic side |
| iref | input | 1 uA | bias reference current |
| vcm | input | 1.1 V | common mode of the amplifier, and the kick's hold level |
| inp, inn | inout | | stators |
| outp, outn | output | | amplifier outputs |
| demp, demn | output | | demodulated output |
| drive, drive_en | input | vddl | drive generator output and its enable, shifted to drive_out and drive_en_out |
| demclk | input | vddl | demodulator clock |
| kick_p, kick_n | input | vddl | kick switch gates |
| cmp_en | input | vddl | comparator enable |
| ring | output | vddl | comparator output |
| drive_out, drive_en_out | output | vdd | Lorentz drive control for the sensor's driver |

The finder logic runs on vddl from the kit's standard cells.

| Finder pin | Direction | Function |
|---|---|---|
| clk_ref | input | 4 MHz reference |
| rst_n | input | asynchronous reset, active low |
| start | input | a rising edge begins a find, synchronised to clk_ref |
| ring | input | comparator output, high while bufp is above bufn, synchronised to clk_ref |
| drive, demclk | output | the drive generator's square wave, low during a find and in reset |
| drive_en | output | high in normal operation, low during a find and in reset |
| kick_p, kick_n, cmp_en | output | kick switch gates and comparator enable |
| done, fail | output | outcome of the last find, cleared by the next start |
| period[23:0] | output | the drive period in reference cycles, unsigned, 8 integer and 16 fractional bits, for read-back |

The drive frequency is 4 MHz x 65536 / period. After reset period is 9263039 (28299.9996 Hz),
and a find loads only a period from 8821942 to 9750567 (29715 to 26885 Hz).

The core keeps the OTA drains (outp, outn) apart from the feedback net (fbp, fbn) so that the
loop bench can cut both loops at the core. The channel joins them. The demodulator crosses its
inputs while clk is high, because the amplifier inverts and the sensor current is in phase with
the drive clock.

The sensor model, model/mems.va, is a Verilog-A mass-spring-damper compiled with OpenVAF, with
parallel-plate stators, smooth stoppers, a Lorentz force from the drive current and Q = 1000. It
starts on the steady orbit of a 10 uA square-wave drive at 28.3 kHz, so the bench must drive its
spring ends in antiphase around the rotor bias with exactly that current and bound the time step.
With no field (bfield = 0) it starts at rest, as in every finder bench.

## Resonance finder

The kick switches are four small NMOS devices (W/L = 0.3/2 um). In normal operation their gates
sit at vss, so they add junction capacitance and about 0.35 pA of leakage at 85 C on each
input, equally, and no path from vdd. The hold switches to vcm have 1.1 V on both ends then, so
they leak nothing. A kick of 4 periods at 1.1 V leaves a ring of about 92 fF of C1 - C2, and
the amplifier is back in linear operation 4 to 11 us after the last kick edge.

The comparator reads the follower outputs after the band limit. It is a resistor-loaded NMOS
preamplifier (100 um2 input devices, gain near 14), a second stage with a bounded swing and an
output stage, biased from its own 0.3 uA rhigh reference. Enabled it draws 1.1 to 3.2 uA over
the corners and delays each edge by 110 to 310 ns. Disabled it draws about 1 pA and its output
is low. It has no hysteresis, because hysteresis moves rising and falling edges the same way and
would not cancel.

The level shifter up is an input inverter on vddl, a cross-coupled PMOS pair on vdd whose NMOS
pull-downs win by 9.5 to 21 times at vddl = 1.08 V, and an output inverter. With vddl absent
both pull-downs are off and leakage alone decides the latch, so the latch prefers its low
output. An NMOS gated by set_b pulls the reset node down while set_b is high, and an always-off
PMOS from vdd to set_b leaks about twice as much as the set pull-down at fs and 85 C, so a high
output drifts back to low. The level shifter down is two inverters on vddl, so its output is low
while vddl is absent. Neither draws more than leakage once settled (0.35 nA at ff and 85 C).

### Finder benches

| Bench | What runs | Figures |
|---|---|---|
| finder | the readout on transistors and the finder logic in Icarus in passes, the sensor model at zero field with its resonance 1.5 % above nominal, M = 64 | error_hz (the frequency of the loaded period less the sensor's ring frequency from its capacitance monitor in the same run), period_hz, ring_hz, ring_ff at the start of the count, recovery_us after the kick, comparator_ua, edges counted, find_ms |
| finder_rtl | Icarus, the logic around a behavioural sensor, front end and comparator, 25 finds with M = 256 | failures, finds, each find's error in Hz and phase at done in degrees, gated_edges_idle |
| finder_reset | Icarus, the logic alone through reset | unknown_outputs, drive_hz, failures |
| finder_search | the channel model fitted at the corner, the sensor model at zero field, the transistor kick switches and comparator, and the logic in Icarus in passes, M = 256, at typical, slow and fast | error_low_hz, error_mid_hz and error_high_hz at resonances 4.9 % below, 0.5 % above and 4.9 % above nominal (the lowest with 30 mV at the comparator's input), worst_error_hz, find_time_ms, ring_min_ff and ring_max_ff at the start of the count, residual_ff after done, ring_done_ff, decay_ms, valid_1pct_ms and valid_noise_ms |
| finder_flow | the logic through the stock OpenROAD flow, its routed netlist in Icarus, and OpenSTA's power with the activity of a gate-level run | slack_slow_ns and slack_fast_ns, route_violations, cells, area_um2, cell_area_um2, utilisation_pct, gate_failures, idle_uw and idle_ua, find_uw and find_ua |
| sequencing | the readout on transistors with vdd up, vddl at 0 for 20 ms and then ramped, every logic input at its reset value (low) | the highest voltage over the run on the kick switch gates, the comparator enable, clk, drive_out and drive_en_out |

The transistor bench runs the logic and the readout in passes, because ngspice rejects and
retries time steps and Icarus cannot go back once the logic has moved on. A co-simulated find
through d_cosim was void in three of six finds at typical that differed only in the sensor. The
passes are each deterministic:
1. The logic runs in Icarus with the ring held low and writes its schedule, every change of
   drive, drive_en, demclk, kick_p, kick_n and cmp_en with its time.
2. The readout runs on that schedule, each output driven with 5 ns edges through 1 kOhm, up to
   the end of a window of M edges of each kind for a ring 6 % below nominal, and its comparator
   output (ring) is written at the simulator's own time points.
3. The logic runs again on the recorded ring edges, each 1 ns late for the input cell, to its
   period and done.

The bench fails unless both logic passes switch alike up to the end of the count, on which the
readout's run rests, and on any error in any of the three logs. measure/finder.py runs the passes
and takes the figures, and benches/finder_passes.sv wraps the logic for Icarus.

The behavioural model of finder_rtl is a Q = 1000 resonator stepped every 100 ns by its exact
transition matrix, a front end of 2.6 mV/fF, a comparator offset of up to +/-30 mV, 0.3 mV rms
of seeded noise and a delay that grows as the ring decays. Its 25 finds cover resonances across
+/-5 % with both ends, offsets of both signs, a sensor that does not ring, resonances 7 % off
(which must fail and keep the period), a start during the burst, restarts after the burst at
the ring's antiphase instant and in phase, a reset during a find and a weak ring that exercises
the quarter-period hold-off. A find fails its check unless its error is within +/-1 Hz and
demclk's edges lie within 5 degrees of the model ring's extrema after done, or it raises fail
where it must. The bench also counts the clock edges behind the find's clock gate over 200
drive periods of normal operation, which must be none.

Three more finds and the sixth corner were run on transistors outside CI, on the tree of the
commit that brought in the bench in passes (ca4a578). No log of any pass showed an error.

| Case | Run | error_hz | ring_ff |
|---|---|---|---|
| resonance 4.7 % below nominal | `make finder-cases`, finder_low, typical | +0.15 | 101.9 |
| resonance 4.9 % above nominal | `make finder-cases`, finder_high, typical | -0.17 | 81.5 |
| sensor on its orbit at 2.5 T, resonance 1.5 % above nominal | `make finder-cases`, finder_field, typical | +0.15 | 180.6 |
| fast_cold | `signoff sim crossings/rhimex.toml finder --corner fast_cold` | +0.23 | 91.7 |

At 2.5 T the drive runs for two periods before the start, and the kick then adds to the orbit
of about 100 fF at its own phase, so the count starts on a larger ring.

benches/logic_count.sh maps the logic on the typical library with yosys and prints its cells,
area and flip-flops, those on the reference and those behind a clock gate. `make rtl` runs it
after the two Icarus benches. It is a count from synthesis, not from the kit's flow, and it
judges nothing. On this commit it gives 1169 cells and 17,562 um2 of cell area, with 166
flip-flops and three clock gates. Five flip-flops see the reference in normal operation (the
start synchroniser's three and the counter's two low bits), and 161 sit behind a gate: 138
behind the find's gate, the counter's five upper bits behind the gate that opens on a borrow,
and the 17-bit fraction and the output flip-flop behind the gate that opens once each half
period.

### Product-window finds on the model

finder_search runs whole finds with the product window (M = 256) at typical, slow and fast on the
channel model fitted at the corner (through the model bench's own fit), the sensor model at zero
field, the transistor kick switches and comparator, and the logic in Icarus, coupled in passes as
in the transistor bench. The level shifters are ideal there. On transistors they cost three times
the run time of the rest of the deck, and their few ns are small beside the comparator's delay. A
fourth pass reruns the readout with the logic's whole schedule, drive and demclk after done
included, for 24 nominal periods after done. The bench fails unless its ring edges match the
find pass's to the picosecond up to the end of the count and C1 - C2 matches within 0.01 fF up
to done. At each corner the three cases ran in parallel in about 6 min of the run above.

| Case | Corner | error (Hz) | ring at the count's start (fF) | find (ms) | residual after done (fF) | off quadrature (deg) | decay (ms) |
|---|---|---|---|---|---|---|---|
| resonance 4.9 % below nominal, 30 mV at the comparator | typical | -0.07 | 102.7 | 9.93 | +0.03 | +0.04 | 11.4 |
| | slow | -0.06 | 103.0 | 9.93 | -1.22 | -1.74 | 11.5 |
| | fast | -0.10 | 101.0 | 9.93 | +0.64 | +0.93 | 11.4 |
| resonance 0.5 % above nominal | typical | -0.06 | 92.6 | 9.41 | -1.05 | -1.60 | 10.8 |
| | slow | -0.06 | 91.7 | 9.41 | -2.04 | -3.12 | 10.9 |
| | fast | -0.06 | 92.4 | 9.41 | +0.53 | +0.82 | 10.8 |
| resonance 4.9 % above nominal | typical | -0.17 | 81.0 | 9.04 | -0.99 | -1.79 | 10.4 |
| | slow | -0.12 | 79.8 | 9.04 | -2.40 | -4.37 | 10.5 |
| | fast | -0.06 | 81.4 | 9.04 | -0.04 | -0.06 | 10.4 |

The residual is the demodulated output's mean over the last two drive periods, over the
model's demodulated gain at the corner (1.444, 2.046 and 0.965 mV/fF at typical, slow and fast,
from the model bench's chain deck on the fitted model). The restart's advance is fixed in
reference cycles, and the band limit's phase moves with the passive corners, so the ring lies
furthest from quadrature at slow. Taken back to done along the measured decay, we estimate that
the output is within 1 % of full scale (3.8 fF) at done in every case at every corner, and within
the noise after the demodulator in 10 Hz (237 zF/rtHz, 0.75 fF) at most this long after done:

| Corner | Largest residual (fF) | Ring at done (fF) | Valid to 1 % of full scale, valid_1pct_ms (ms) | Valid to the noise in 10 Hz, valid_noise_ms (ms) |
|---|---|---|---|---|
| typical | -1.05 | 40.4 | 0 | 4.4 |
| slow | -2.40 | 34.7 | 0 | 12.9 |
| fast | +0.64 | 42.6 | 0 | 0 |

These times are estimates from the residual and the decay, not runs to those instants. Before the
restart's advance the same finds left 7.6 to 8.6 fF at typical, 13 to 14 degrees off quadrature,
and the output would have needed about 10 ms to fall under 1 % of full scale and 28 ms to fall
under the noise.

The model's outputs stop at the core's output range, so the kick drives the model into the same
limits as the transistors (see Channel model). Before that limit, the model's outputs reached
about +7 V and -5 V during the kick and its demodulated node about 8 V, and the typical finds
started on rings of 78.8 to 96.3 fF and left at most 1.04 fF after done.

### Finder logic through the flow

flow/run.sh runs the stock OpenROAD flow scripts at $FLOW_HOME for the ihp-sg13g2 platform on
rtl/finder.sv with its product parameters, read through slang, in a work folder of its own.
flow/finder/ holds its configuration and constraints: clk_ref at 4 MHz, start, ring and rst_n
asynchronous with a 20 ns bound on their paths and no hold check, outputs settled within a
fifth of a cycle into 20 fF, a 5 % derate, both library corners (slow 1.08 V 125 C and fast
1.32 V -40 C) in repair, a clock tree of buf_1 to buf_4 with no insertion delay or dummy
loads, tracks on the cells' 0.48 and 0.42 um grid, and fillers without decaps placed before
detailed routing. The finder_flow bench (measure/flow.py) then times the routed block with each
library alone, runs finder_rtl on the routed netlist in Icarus with the kit's cell models, and
takes the power from OpenSTA at the typical library with the activity of a gate-level run that
annotates every pin.

| Figure | Value |
|---|---|
| Worst setup or hold slack, slow library, 5 % derate (ns) | 0.32 (hold) |
| Worst setup or hold slack, fast library, 5 % derate (ns) | 0.10 (hold) |
| Violations after detailed routing | 0 |
| Cells, fillers excluded | 1,480 |
| Cell area (um2) | 19,536 |
| Core area (um2) | 21,098 at 92.6 % utilisation (CORE_UTILIZATION = 85) |
| finder_rtl on the routed netlist, failed checks | 0 of 25 finds |
| vddl power and current in normal operation (uW, uA) | 3.48, 2.90 |
| vddl power and current while a find counts (uW, uA) | 47.7, 39.8 |

The flow took 10.9 min of the run above, with the other benches on the same cores, and about
7 min alone on 3 cores. The core is twice the 10,000 um2 that the logic was meant to fit in,
because its 166 flip-flops alone take 8,130 um2, and the placer stops at a higher utilisation.
The current in normal operation misses its own row of 1 uA (design failures note, "Current of
the finder logic in normal operation"). doc/finder_layout.png is drawn from the run's GDS by
flow/render.py (`make flow-render`).

## Channel model

model/channel.va is a continuous-time Verilog-A model of the channel, compiled by OpenVAF. It has
the ports of the `channel` subcircuit, with the follower outputs bufp and bufn as two more.
- The OTA is a transconductance gm with an output resistance and one output pole, in the same
  fully differential feedback with RF and CF as the transistors, so the stators and the core's
  input capacitance set the feedback factor as they do there. An ideal CMFB holds the output
  common mode at vcm. Each side's output current is imax tanh(gm vd / (2 imax)), so the OTA
  saturates at the core's largest output current during a kick and keeps gm at small signal.
- Each output meets a steep smooth limit at the core's output range, vlow to vhigh: a current
  of 0.1 mS times a softplus knee 20 mV wide beyond either end, which is nil inside the range.
- The OTA input noise is a white and a flicker source, and RF carries its thermal noise.
- Each follower is a gain and a level shift behind its output resistance. The band-limit
  capacitor lies across the two follower outputs, as in the demodulator.
- The demodulator multiplies the follower outputs by tanh((v(clk) - vdd/2)/w) with w = 50 mV,
  which is 1 ns of the 20 ns clock edge. Each low-pass resistor carries its thermal noise, and
  its current is drawn from the follower that the smooth crossbar connects.

model/fit.py runs five short decks (model/decks/) on the blocks at the corner, through the
header and netlists that signoff gives the model bench, and fits every parameter:

| Parameter | Block run | Fit |
|---|---|---|
| RF, CF | core, fbp driven, inputs held | G + jwC of the feedback admittance from fdrive/3 to 3 fdrive |
| gm, rout | core, inputs driven, then an output current | output current per volt at 10 Hz, output admittance at 10 Hz less RF |
| cout (and so the GBW) | core with its follower load | output admittance less RF and CF from fdrive/3 to 3 fdrive |
| cin | core, inputs driven, outputs held | input current less RF and CF |
| imax | core, 0.5 V across the inputs each way, drains and CMFB sense held at vcm | half the difference of the drain currents, averaged over both signs |
| vlow, vhigh | a second core on the same inputs, each drain joined to its feedback net | lowest and highest output, averaged over both signs |
| white and flicker input noise | core as a unity-gain follower | .noise at fdrive and a decade below |
| follower gain, shift, rout | buffer, unloaded | .op and .ac at 10 Hz, rout from the real part of the output impedance |
| low-pass resistor and capacitor | demodulator, crossbar held | one pole fitted to the output impedance |
| band-limit capacitor | demodulator, crossbar held, inputs driven | input admittance less the fitted low-pass, up to 10 fdrive |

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

The bench also puts the kick cell's switches on the inputs of both levels, with the 2 pF stators
and the sensor at rest, holds kick_p high for 5 us and prints the stator separation,
kick_separation_v on the model and transistor_kick_separation_v on the transistors, and the
lowest and highest amplifier output and the highest demodulated node during the kick on both
levels. In the run above the output range fits to 0.017 to 3.179 V at typical and imax to
1.36 uA a side. During the kick the model's outputs stay within 0.01 to 2.21 V against 0.01 to
3.24 V on the transistors, and its demodulated node reaches 2.08 V against 1.77 V. The model's
ideal CMFB still holds the common mode at vcm, so its high output stops below the transistors'.
The stators stand 1.080 V apart on the model against 1.076 V on the transistors. Without the
output limit the model's outputs swung past the supply and the model held the stators 1.02 V
apart, and without the current limit 0.30 V.

At typical the run above gives a demodulated output of 1.444 mV/fF on the model against
1.445 on the transistors (-0.01 %), 157.5 zF/rtHz of model input noise against 157.7 on the
transistors, and 116.6 dB of dynamic range. The band-limit capacitor fits to 20.2 pF across the
followers. `make model CORNER=slow` and `CORNER=fast` print the same record at the other
corners, and doc/datasheet.rst tabulates all three.

The planted fault tail_mirror_ratio draws the tail-unit diode of the bias generator twice as
wide, as a second unit beside xm7 in the schematic and in the layout. The OTA tail then gets about
half its current, the CMFB runs out of range, and the channel's outputs leave vcm, so the
transistors demodulate almost nothing. The fit, made with the core's inputs held at 1.1 V, follows
the slip: in the fault's run of the run above gm falls from 88.9 to 47.7 uS, the GBW from 77.3 to
35.5 MHz, en at fdrive rises from 24.4 to 33.3 nV/rtHz and the core's output sits 1.45 V above
vcm. The model still demodulates 1.43 mV/fF against 3.5e-5 on the transistors, and model_agreement
catches the fault.

## Layout

The core is drawn by layout/core.tcl in Magic from the kit's device generators, and
layout/fix_resistors.py then adds the nSD and EXTBlock layers that Magic leaves off rhigh. It is
a mirror image about its centre line: the script draws the p half (inp, outp, fbp) left of the
axis and draws the same lines again mirrored for the n half, devices and wiring alike, so every
net and its twin share a track height. The NMOS devices sit in one row and the PMOS devices in
another, with a channel of Metal3 tracks between them, one a net. NMOS terminals rise to their
track on Metal2 and PMOS terminals drop to theirs on Metal4.

- From the axis outwards the NMOS row holds the CMFB diodes (on the axis), one tail finger a
  side, the folding sink and cascode, the input units and CF. The PMOS row holds the folding
  source, the PMOS cascode over the NMOS cascode, and the CMFB pair with its tails. Each CMFB
  input device has its own well, tied to its source.
- The input pair is a common-centroid row ABBA BAAB of its eight units (xm1a..d on inp, xm2a..d
  on inn) about the axis, with a dummy at each end whose terminals are all on vss.
- RF and the CMFB resistors lie beside the rows, RFp left of the p half and RFn right of the n
  half, so the two antiphase resistors are the full width of the rows apart.
- Only the places where inp and inn, and foldp and foldn, change sides, and the CMFB diode column
  on the axis, differ from the mirror image (13 um2 of shapes within 2.8 um of the axis, from a
  KLayout comparison of the GDS with its own mirror image).
- Every device has its own guard ring, and the substrate is tapped only to vss.

In the extracted netlist fbp and fbn no longer couple to the opposite input (0.72 against
0.09 fF before), and each coupling of a supply-driven node to the p half equals its twin to
within 0.01 fF, apart from vcm (2.40 against 2.32 fF to the inputs), which the bench drives
through 10 kOhm.

![Core layout](doc/core_layout.png)

The picture is rendered by `make render` (layout/render.py in KLayout) from the GDS that
`make layout` builds. It is generated, so it changes only when the layout does.

| Figure | Value | Run |
|---|---|---|
| Area (core.area_um2) | 21,102 um2 (481 x 44 um) | `signoff run signoff/core.toml` of the run above |
| Extracted wiring capacitance (core.wiring_fF) | 910 fF | `signoff run signoff/core.toml` of the run above |
| DRC, kit's KLayout deck | no error | `signoff run signoff/core.toml` of the run above |
| LVS, Magic and netgen | match | `signoff run signoff/core.toml` of the run above |
| Differential margin of the core alone with the followers and demodulator (core_margin_dm, at least 60 deg) | 92.5, 95.4 and 74.8 deg at typical, slow and fast | `signoff run signoff/core.toml` of the run above |

signoff/core.toml judges the core alone, with the sensor at rest and 2 pF on each input, the
followers on the feedback net and the demodulator behind them with its crossbar held
(benches/core_loop.sp). Its planted fault, input_gate_swap, straps the gate of xm1c to inn, and
LVS catches it. The CMFB polarity fault of signoff/rhimex.toml swaps the CMFB drains in the
schematic and in the layout together, because the benches simulate the layout.

### Signal path

The bias generator, the follower and the demodulator are drawn in the same style, each by a short
Magic script of its own (layout/bias.tcl, layout/buffer.tcl, layout/demod.tcl), which shares the
painting, placing and track primitives of layout/draw.tcl with the core's, followed by the same
resistor fix. Every inner net that a bench names is labelled on metal (the follower's gate
net `follower`, the crossbar nodes filterp and filtern, and the demodulator's clock phases), so the
extracted netlists keep those names and the benches' operating-point hints reach them.

- **Follower.** One follower with its six source units and its 25 kOhm rppd, a leaf with the five
  ports of circuit/buffer.spice, which the channel places twice and the loop, core_loop and model
  decks instantiate as it is. The source units sit in one guard ring as a row of eight fingers
  with a dummy at each end, whose terminals are all on vdd. The follower stands on its side beside
  them in a well of its own tied to its source, and the rppd strip runs under both.
- **Bias generator.** The NMOS mirror is a row of w=0.5u l=4u units (xm1a..d, xm2a..b, xm3 and
  the tail unit xm7) with xm1 and xm2 centred on the axis and a dummy at each end, and the PMOS
  mirror a row over it with dummies, the w=2u vbp diode kept whole because it is the follower
  units' own size. The cascode diodes stand at the row ends. Five Metal3 tracks run between the
  rows.
- **Demodulator.** A mirror image about its axis, p half against n half. The crossbar is one
  matched row of NMOS switches and one of PMOS switches at the axis, and the filter nets change
  sides there. The two rppd lie mirrored 64 um either side of the axis. The cap_cmim are two
  columns by four rows a half on a 64 um pitch, with alternated plates as in the schematic: in
  the p half every top plate is on inp or outp and every bottom plate on inn, outn or vss. Each
  phase path of the non-overlap logic lies under a band-limit plate to ground, which screens it,
  so every clock net couples into inp and inn, and into filterp and filtern, within 0.11 fF. 72 um2
  of shapes at the axis crossings and the clock input differ from the mirror image.

Of the demodulator's 50,630 um2 of MIM, 1,458 um2 (2.9 %) lies over its own devices and wiring
(567 um2 over devices and 1,047 um2 over Metal1 to Metal4, from KLayout on the GDS), which the
kit's deck allows. Extraction finds 83 fF from each of inp and inn to vss and 172 fF from each of
outp and outn, about 2 % of the 4 pF to ground and 0.3 % of the low-pass, and the two sides agree
to 0.1 fF.

Each drawn block has a configuration of kind analog of its own with the three corners of the
specification and one row on that block alone, judged on its extracted layout at every corner, and
a planted layout fault that LVS catches:

| Block | Row | Limit | Typical | Slow | Fast | Planted fault, caught by LVS |
|---|---|---|---|---|---|---|
| buffer | buffer_gain_inphase, in-phase gain at 28.3 kHz into the band limit, crossbar and low-pass (V/V) | at least 0.785 | 0.827 | 0.824 | 0.829 | vbp_bar_on_dummy: the units' gate bar starts on a dummy and shorts vbp to vdd |
| bias | bias_unit_ratio, current of a follower source unit over iref/2 | 1.0 to 1.08 | 1.056 | 1.046 | 1.067 | bias_unit_gate: xm2b's gate on vbn instead of iref |
| demod | demod_gain, demodulated output over the differential amplitude of a 28.3 kHz carrier behind 25 kOhm a side (V/V) | 0.5 to 0.65 | 0.609 | 0.601 | 0.616 | switch_gate: the straight PMOS gates on crossed_b |

The limits follow from the channel's gain budget. The channel must demodulate 0.8 to 2.6 mV/fF from
a front end of 1.6 to 4.0 mV/fF, so the demodulator must give 0.5 to 0.65 of the amplitude
behind the followers, and with its 2/pi a follower must pass at least 0.8 / (1.6 x 2/pi) = 0.785
in phase. Six source units must give the band limit's 3 uA peak at full scale, so a unit needs at least
0.5 uA, and every current of the channel but iref scales with the unit, so 1.08 keeps the channel's
vdd current inside its 20 uA budget. The follower's bench loads it with the 40 pF that the band
limit puts on each side for a differential signal, and with the 75 kOhm of rppd whose far end
carries 8/pi^2 of the output, as the chopped demodulated output returns it through the crossbar.

| Block | Box (um) | Area, NAME.area_um2 (um2) | Wiring, NAME.wiring_fF (fF) | Run |
|---|---|---|---|---|
| core | 481 x 44 | 21,102 | 910 | `signoff run signoff/core.toml` |
| bias | 81.9 x 15.9 | 1,301 | 63 | `signoff run signoff/bias.toml` |
| buffer | 58.2 x 10.2 | 595 | 45 | `signoff run signoff/buffer.toml` |
| demod | 252.0 x 252.6 | 63,643 | 1,123 | `signoff run signoff/demod.toml` |

Each is DRC clean with the kit's KLayout deck and matches its schematic in netgen in the run
above. The pictures are rendered by `make render` from the GDS that `make layout` builds.

![Bias layout](doc/bias_layout.png)

![Follower layout](doc/buffer_layout.png)

![Demodulator layout](doc/demod_layout.png)

The two faults of signoff/rhimex.toml that change a drawn block patch its layout script with its
schematic and rebuild its GDS in their build key, as the CMFB polarity fault does, so the benches
simulate the slip: demod_phase_swap gives the crossbar's gates the other phase in circuit/demod.spice
and layout/demod.tcl, and tail_mirror_ratio adds a second unit to the tail diode xm7 in
circuit/bias.spice and layout/bias.tcl.

### Area of the whole channel

The analog blocks are drawn and the finder logic is laid out by the flow, so their area is the box
of each layout. The kick switches, the comparator and the level shifters are not drawn yet and are
given by the sum of their device areas (W times L of every MOS device and resistor body), which
leaves out spacing, guard rings and wiring, so the total is still an estimate.

| Block | Area (um2) | Source | Before drawing (um2) |
|---|---|---|---|
| Core (OTA, CMFB, RF, CF) | 21,102 | drawn | 21,102 |
| Bias | 1,301 | drawn | 40, device area |
| Buffers (two) | 1,191 | drawn, twice the leaf | 204, device area |
| Demodulator (band limit 26 pF and low-pass 50 pF of cap_cmim) | 63,643 | drawn | 50,866, device area |
| Kick switches | 2 | device area | 2 |
| Ring comparator | 712 | device area | 712 |
| Level shifters (six up, one down) | 64 | device area | 64 |
| Finder logic | 21,098 | the flow's core | 21,098 |
| Readout with its logic, estimate | 109,113 | | 94,088 |

The cap_cmim outside the core is 75.9 pF: 18 pF across the crossbar inputs, 4 pF from each of
them to ground and 49.9 pF in the low-pass. Before the band limit was moved across the
followers it was 129.8 pF.

## Crossings

Each block's shortest bench (loop, frontend, thd, startup, supply and chain), the transistor find
bench and the supply-sequencing bench were run once, outside CI, at seven crossings of the
specification's ranges: slow and hot, fast and cold, fast and hot at 3.0 V, ss devices with bcs
passives at both temperature ends, and ff devices with wcs passives at both ends. `make crossings`
runs them from crossings/rhimex.toml, which includes the project's configuration, and writes
doc/crossings.rst, the generated table of every case's figures and signoff's verdicts. Each case is
one nominal run, so the psrr row, which is judged over mismatch samples, is printed there but not
judged.

The first run of the crossings met every row but three cases. The thd bench at fast_cold and one
supply sample at ff_wcs_cold stopped on a time step at a clock edge, which gear integration with
reltol=1e-4 for every bench mended. The estimate after the demodulator read 265 zF/rtHz at
ss_bcs_hot, which the band limit before the crossbar mended. ss_bcs_hot and ff_wcs_cold are
corners of signoff/rhimex.toml. fast_cold was one too, but CI is kept to five corners on 8 cores.
It is a corner of crossings/rhimex.toml alone.

The last `make crossings CROSSING_JOBS=4` ran on the tree of commit e82134f, with the core, the
bias generator, the followers and the demodulator extracted and the kick switches, the comparator
and the level shifters on their schematics, in 37 min. All 56 runs finished, and every binding
and own row is met at every case. The find bench erred by -0.06 to +0.17 Hz over the seven cases,
and no logic-driven gate rose above 0.11 uV in the sequencing bench. Two rows are shown missed,
neither a binding one: the stretch row noise_typical at the hot cases, because `--corner` also
applies this typical-only row there, and noise_demod_held, open in signoff/pending, at ss_bcs_hot
(247.0 zF/rtHz) and fast_low_supply (246.0).

## Use

| Command | What it does |
|---|---|
| `make` | compiles the sensor and channel models into build/osdi/ |
| `make bench CORNER=slow` | chain bench: sensor model, whole channel, demodulated output per fF |
| `make noise CORNER=fast` | front-end bench: .noise converted to zF/rtHz at 28.3 kHz |
| `make finder CORNER=typical` | a whole find on the readout's transistors, the finder logic in Icarus in passes (M = 64) |
| `make model CORNER=slow` | fits the channel model at the corner, runs the chain on the transistors and on the model, and prints the fitted parameters with the agreement |
| `make layout` | draws every analog block, then DRC, LVS and extraction of each (`signoff run signoff/NAME.toml` for core, bias, buffer and demod), prints their areas and wiring capacitances, and reruns the loop and front-end benches at typical |
| `make render` | renders doc/NAME_layout.png of every drawn block from its built GDS |
| `make finder-cases` | finds on transistors at typical with the resonance 4.7 % below and 4.9 % above nominal, and with the sensor on its orbit at 2.5 T (benches/finder_cases.toml, outside CI) |
| `make rtl` | the finder's Icarus benches, whole finds around the behavioural model and the reset test, then the logic's cells and flip-flops from yosys |
| `make flow` | the finder logic through the stock OpenROAD flow (bench finder_flow), then doc/finder_layout.png from its GDS |
| `make test` | builds the drawn blocks' GDS, runs the measurement tests, then `signoff run` on every configuration in signoff/ at once, prints each run's log in turn (build/test/NAME.log), then the open items |
| `make crossings` | each block's shortest bench, the find bench and the sequencing bench at the crossings of the supply, temperature and corner ranges (crossings/rhimex.toml, outside CI), then doc/crossings.rst |
| `make model-sweep CORNER=typical` | demodulated output from 1 fF of C1 - C2 to full scale on the model, with three transistor points (model/sweep.toml, outside CI), into build/model/CORNER/sweep.csv |
| `make datasheet` | the model sweep, every sign-off configuration afresh (the flow and the product-window finds among them), the layout pictures, the curve benches of datasheet/rhimex.toml and the model at typical, slow and fast, then doc/datasheet.rst and its plots from datasheet/datasheet.rst.j2 |

bench, noise, finder and model run one bench of signoff/rhimex.toml at CORNER with `signoff
sim`, which prints every figure and judges every row of that bench at CORNER, including rows that
the configuration judges at other corners only (noise_typical, a typical row, reads "missed" at
fast). Each target then lists the rows that missed with the reason: a stretch row, a row judged
at CORNER only because of `--corner`, a row open in signoff/pending, or a row missed where the
configuration judges it. A missed row leaves make's status alone. The target fails when the run
itself fails: signoff's account of a failed run, a row with no figure, or a log that ends early.
The run's output is kept in build/user/CORNER/BENCH.log, and measure/user.py reads it through the
same reader as the crossings table. None of them is a sign-off: only `signoff run` is.

The project needs ngspice 45, Icarus Verilog 13, OpenVAF, Magic, Netgen, KLayout, Yosys with
read_slang, OpenROAD with OpenSTA and the OpenROAD flow scripts (ihp-sg13g2 platform) at
$FLOW_HOME, the IHP SG13G2 PDK under $PDK_ROOT, Python 3 with numpy, scipy, matplotlib, jinja2 and
pytest (`python3 -m pip install numpy scipy matplotlib jinja2 pytest`), and `signoff`, the sign-off
tool of the machine image. The last line of `signoff run` is its verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending, which `make test`
prints. CI runs `.ci/run`, which installs the Python packages and calls `make test`.

## Open items

signoff/pending lists every row that is not met and every part that is not built, and `make
test` prints it. signoff/rhimex.toml therefore ends SIGNOFF OPEN, not PASS:
- finder_idle (at most 1 uA from vddl in normal operation) is missed after three recorded
  attempts, with 2.90 uA as the best figure. The start synchroniser, the counter's two low
  bits, the clock gates and the clock tree see every edge of the 4 MHz reference.
- noise_demod_held (237 zF/rtHz) is missed after three recorded attempts, with 246.4 as the best
  figure, 247.0 as built on the drawn blocks and about 244 as the floor of this front end and
  low-pass.
psrr_mirror, open before, is met on the drawn blocks (75.5 dB at the worst of the 30 samples),
because extraction deals the samples afresh. It stands inside the scatter of 30 samples, so a
later deal may miss it again, and 101.2 dB without mismatch shows that the drawing is not what
limits it (design failures note, "Supply rejection of the mirrored core over mismatch").

The eight planted faults are in tests/faults/. In signoff/rhimex.toml: a swap of the
demodulator's phases in its schematic and layout, which the channel_typical row catches, a CMFB
polarity swap in the core's schematic and layout, which the startup row catches, the tail mirror
slip in the bias generator's schematic and layout, which model_agreement catches, and a period sum
taken from rising edges alone in the finder logic, which finder_rtl catches. In the drawn blocks'
own configurations, each caught by LVS: the input gate strap of the core, the source units' gate
bar started on a dummy in the follower, a mirror unit's gate on the wrong diode in the bias
generator, and a crossbar gate on the wrong phase in the demodulator. The design review is kept in
doc/design_review.rst and the design failures in doc/failures.rst.
