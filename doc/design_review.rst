Design review
=============

The channel plan was reviewed before any circuit was designed, and again later from the plan
and the specification alone. The reviewers worked concrete cases through the plan (headroom,
range, stability and start-up at the worst corner, with real loads and parasitics) and reported
only faults they could show. Each fault below holds for the plan as it was. The table gives the
failing case, its severity, the fix and the bench that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In a flat extracted core the OTA drains, RF, CF and the CMFB sense gates share one net, so
       a probe at the core's output only cuts off the buffers. The loop gain reads zero and
       neither phase margin can be measured on the netlist that the other rows use.
     - High
     - ``core`` has separate ports for the OTA drains (outp, outn) and the feedback net (fbp, fbn),
       joined only in ``channel``. The CMFB senses fbp and fbn, so the in-phase probe cuts its loop.
     - loop bench, Tian probes between outp and fbp, outn and fbn
   * - 2
     - At the fast corner the differential margin falls by about 3 degrees for every 50 fF at the
       output node, so 0.1 pF of wiring left out of the schematic turns 61 degrees into 56.
     - High
     - The schematic carries wire loads of 50 fF on each of outp, outn, fbp and fbn and 20 fF on
       each folding node, and is held to 60 degrees before the core is drawn.
     - loop bench at the fast corner
   * - 3
     - A 1.87 MOhm low-pass resistor adds baseband noise after the 2/pi demodulator gain, and the
       estimate after the demodulator reaches 258 zF/rtHz at the fast corner.
     - Medium
     - Each rppd is 200 kOhm at most, with 20 pF across the outputs for a 20 kHz corner.
     - frontend bench, noise_demod_zf (an estimate)
   * - 4
     - With the kit's flicker terms an 80 um2 input device and weak-inversion sinks give an input
       noise near 33 nV/rtHz, which leaves the 160 zF/rtHz typical goal with no margin.
     - Medium
     - Input devices of 200 um2 a side, folding sinks in strong inversion at 25 um2, input noise
       budgeted at 30 nV/rtHz with flicker included.
     - frontend bench, en_nv and noise_typical
   * - 5
     - A PMOS-only demodulator switch with its well at vdd has almost no drive at the bottom of the
       buffer swing at the fast corner, and the demodulated output compresses near full scale.
     - High
     - Every switch is a transmission gate, sized for under 1 % of the low-pass resistor over the
       whole swing.
     - thd bench, fullscale_demod_error_pct

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - RF is about 1.5 mm of rhigh. Its body capacitance and the coupling between the interdigitated
       antiphase strips take phase lead from CF along the resistor, so a lumped schematic overstates the
       differential margin at the fast corner.
     - High
     - Each RF is ten series segments, which carry the kit's body capacitance along the resistor,
       with an estimated 5 fF between each segment and its antiphase twin. The fast margin drops
       from 68 to 64 degrees with the coupling and stays above 60. The drawn core must keep the
       antiphase strips apart and be checked extracted.
     - loop bench at the fast corner; extracted loop run once the core is drawn
   * - 2
     - An output stuck at a rail has settled too, so a settling time alone passes a channel that
       never starts, and benches that begin from an operating point can pass with it.
     - High
     - The startup bench also requires both outputs to end within 100 mV of vcm (CMFB error and
       offset included). An output that ends outside is reported as not settled over the whole run.
     - startup bench, and a planted CMFB polarity fault that the startup row must catch

Review of the first cut
-----------------------

The first cut of the whole channel was read at the netlist level and its benches were rerun at
the typical, slow and fast corners. The loop margins were confirmed by a second method that
breaks the loop at the OTA gates. Three faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 6
     - The estimate after the demodulator summed the front end's output noise only to the 15th
       harmonic. At the fast corner that noise peaks near the loop crossover, about 3.8 times the
       fundamental's density at the 25th harmonic, so the fold factor is 1.27 rather than 1.17 and
       the estimate is about 280 zF/rtHz rather than the printed 263.
     - High
     - The frontend bench folds every odd harmonic to the 199th and fails when the tail past the
       last one is 1 % or more. Each follower drives the crossbar through 25 kOhm of rppd with
       40 pF to ground, the low-pass rppd is 75 kOhm, and the estimate is held to 250 zF/rtHz at
       every corner by the noise_demod row.
     - frontend bench, noise_demod row
   * - 7
     - The startup bench counted from the end of the 10 us supply ramp and clamped negative times
       to zero, so the typical and slow corners read 0.0 us and could not tell 2 us from 9.9 us.
     - Medium
     - The time is counted from the start of the ramp and never clamped, as the startup row now
       states.
     - startup bench
   * - 8
     - Nothing measured the demodulated output with no signal, although mismatch of the crossbar's
       charge injection and of the followers turns into a baseband output that reads as a field.
     - Medium
     - The offset bench also runs the clock with no signal and prints the demodulated output of
       each mismatch sample in mV (demod_zero_mv) and in zF of C1 - C2 (demod_zero_zf), with the
       demodulated gain of the same sample.
     - offset bench, printed figures

Review of the drawn channel
---------------------------

The drawn and extracted channel was rerun from a clean clone, its extracted core netlist was read
for couplings between the two halves, and the loop bench was run with 1 to 4 pF stators at the
fast corner. Three faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The drawn core was not a mirror image. fbp coupled 0.72 fF to inn against 0.09 fF from fbn
       to inp, and the outputs saw their folding and sink nodes unequally. Without mismatch the
       PSRR at 28.3 kHz was 75.1 dB extracted against 261 dB on the schematic, and the worst of 30
       samples fell from 77.8 to 68.6 dB.
     - Medium
     - The core is redrawn as a mirror image about its centre line, wiring included. The supply
       bench's figure without mismatch is held by the psrr_nominal row and the worst of 30
       samples by psrr_mirror (at least 75 dB).
     - supply bench, psrr, psrr_nominal and psrr_mirror rows
   * - 10
     - 130 pF of cap_cmim lay outside the core (the band limit and the low-pass), about four
       times the core's area, and only the core's area was reported.
     - Medium
     - The band limit is 18 pF across the crossbar inputs with 4 pF from each of them to ground,
       in the demodulator. Without the part to ground the crossbar's switch charge kicked both
       amplifier outputs by 28 to 48 mV and start-up took 399 us. cap_cmim outside the core is
       75.9 pF, and the README states the whole channel's area, the undrawn blocks by their
       device area.
     - startup bench, README area table
   * - 11
     - The follower gate had been halved to 10 um2 for the schematic margin. The offset rose to
       8.2 mV at 3 sigma and noise_demod met 250 zF/rtHz by 0.3 % at ss_bcs_hot.
     - Medium
     - The follower gate is 30 um2, where the margins still hold 60 degrees and THD keeps 10 dB
       to its row. The offset_held row holds 6 mV at 3 sigma. noise_demod_held (237 zF/rtHz)
       is missed after three recorded attempts at 246 to 247, because the front end and the
       low-pass resistors set a floor near 244, and it stands open.
     - frontend, offset, thd and loop benches, offset_held and noise_demod_held rows

Review of the resonance finder plan
-----------------------------------

The finder's first plan detected the resonance from the phase of the sensor's response to the
drive, with a one-bit lock-in on the follower outputs and a successive approximation of the
drive frequency. Its cases were worked through by arithmetic, and four faults were shown. The
plan was changed to an electrostatic kick and a count of the free ring-down's period.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The phase search needs the field to move the sensor. At a few zeptofarads the follower
       outputs carry about 12 nV at resonance against a 2 mV comparator dead zone, so every
       decision is noise and every search fails.
     - High
     - The finder kicks the sensor through the stators and measures the free ring-down's period.
       The field does not enter.
     - finder bench with the sensor at zero field, finder_rtl
   * - 13
     - The comparator also sees the channel's output offset and its own. At the fast corner
       about 19 % of parts would put the first decision in the dead zone.
     - High
     - The period is taken from rising and falling edges together, which cancels a DC offset
       smaller than the ring. The logic bench's model carries offsets of both signs up to 30 mV.
     - finder_rtl offset cases, finder bench
   * - 14
     - A transistor bench of four 64-period searches would simulate 256 carrier periods a corner,
       and a logic fault aimed at it would rerun it at every corner.
     - Medium
     - A whole find takes about 85 periods with the window shortened to 64 edges by module
       parameter, and the planted logic fault is aimed at the Icarus bench.
     - CI time, finder_rising_only fault
   * - 15
     - A phase search lasts about 2 s, too long for CI at model level, and gear integration at
       a 512th of the period moves the simulated resonance by about -1.4 Hz.
     - Medium
     - A find lasts about 10 ms. Every finder bench takes the reference frequency from the sensor
       model's capacitance monitor in the same run.
     - finder bench, finder_search

Review of the finder's first cut
--------------------------------

The readout with the finder was rerun from a clean clone, the find bench's waveform was read at
typical, the kick switches, the comparator and the level shifters were read at the netlist level,
and six more finds were run on transistors at typical. The plan's next parts were then read
against what was built. Seven faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - Through d_cosim, Icarus cannot go back when ngspice rejects a step after the logic has
       moved on. Three of six finds at typical that differed only in the sensor (the resonance
       at +4.9 % and +5.5 %, and a field of 2.5 T) printed a time reversal and were void, so the
       corners passed by the accident of their time steps.
     - High
     - The logic and the readout run in passes. Icarus writes the logic's schedule, the readout
       runs on it and records the comparator's output, and the logic then counts the recorded
       edges. The bench fails on any error in a log, and unless both logic passes switch alike
       up to the end of the count.
     - finder bench at the five corners; make finder-cases at typical (the resonance at -4.7 %
       and +4.9 %, and 2.5 T); the finder bench at fast_cold in crossings/rhimex.toml
   * - 17
     - core_loop's operating point at the slow corner converged only by ngspice's transient
       fallback, so core_margin_dm was taken around a point that may not have settled.
     - Medium
     - core_loop gives the follower and crossbar hints of the chain bench, and every operating
       point converges by gmin stepping.
     - core_loop at typical, slow and fast, with no fallback note
   * - 18
     - After done the kick's ring is at the drive frequency, and the demodulator reads it as a
       field of about a tenth of full scale for tens of milliseconds.
     - High
     - At the end of the count the drive generator restarts from the ring's peak, the midpoint of
       the last rising edge and the falling edge after it, less the synchroniser's 1.5 cycles and
       5.5 cycles for the demodulator's load shift, so that demclk rises at the ring's peaks as the
       chopping crossbar sees them and the ring lies in quadrature with it.
     - finder_rtl, phase of demclk against the ring at every successful find within 5 degrees;
       finder_search_residual, 1.04 fF at most after done
   * - 19
     - With vdd up and vddl absent the up-shifter's latch has both pull-downs off. At ff and 85 C
       its output leaks up to vdd, which closes both kick switches, enables the comparator and
       turns the drive on until the logic is powered.
     - Medium
     - The latch prefers its low-output state: an NMOS gated by set_b pulls the reset node down,
       and an always-off PMOS outleaks the set pull-down so that a high state drifts back.
     - sequencing bench at the fast corner, the six sequencing rows (at most 0.3 V)
   * - 20
     - The logic clocked 193 flip-flops at 4 MHz in normal operation, about 40 uA from vddl with
       the data idle, and the routed block was larger than the analog core.
     - High
     - The period is the window's sum shifted, with no divider. drive and demclk come from a
       7-bit half-period counter and a fraction stepped once each half period. Everything else
       is behind the kit's clock gate outside a find, so 11 flip-flops and two gates see the
       reference in normal operation.
     - finder_rtl counts no gated clock edge in normal operation; benches/logic_count.sh; the
       current from the routed netlist waits for the flow (finder_flow)
   * - 21
     - A start during a find kicked again at once. Meeting the first ring at an arbitrary phase,
       the new burst left 3 to 177 fF, so a restart near antiphase could fail and one near phase
       could miss 1 Hz.
     - Medium
     - A start during the burst lets the burst run on, and a start after it restarts only the
       wait and the count.
     - finder_rtl, a start during the burst and restarts at the antiphase instant and in phase
   * - 22
     - The channel model's OTA had no output limit. Against the kick switches it held the stators
       0.31 V apart where the transistors hold 1.1 V, so a kick at model level would leave about
       a quarter of the ring.
     - Medium
     - Each output current of the model's OTA is limited by a tanh to imax, the core's largest
       output current, fitted from the core at the corner.
     - model bench (model_agreement, kick_separation_v against transistor_kick_separation_v);
       the ring at model level waits for finder_search

Review of the finder in normal operation and the drawing plan
-------------------------------------------------------------

The readout was rerun from a clean clone, the product-window find on the channel model was read at
typical, six more finds were run on transistors, and finder_search was run at slow and fast. The
plan for drawing the followers, the bias generator and the demodulator was then read against the
circuits as built. Five faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - During the kick of a product-window find the channel model's outputs reached about +7 V and
       -5 V, and its demodulated node about 8 V, where the transistors stay between the rails. The
       tanh limited the OTA's current but not its outputs, so the model's recovery after the kick
       did not stand for the transistors.
     - Medium
     - Each model output meets a steep smooth limit at the core's output range, fitted at the
       corner from a second core whose drains are free, as imax is. The model bench prints the
       lowest and highest output and the highest demodulated node during a kick on both levels.
     - model bench (kick_out_min_v, kick_out_max_v, kick_dem_max_v and their transistor twins,
       model_agreement); finder_search
   * - 24
     - The restart's advance is fixed in reference cycles and was set at typical. finder_search
       left 1.04 fF after done at typical but 2.17 fF at slow (3.0 degrees off quadrature, 11.9 ms
       to fall under the noise in 10 Hz), and its rows were judged at typical alone.
     - Medium
     - finder_search runs and is judged at typical, slow and fast. The README and the datasheet
       state the residual and the time to a valid output at each.
     - finder_search_error, _time, _ring_min, _ring_max and _residual at typical, slow and fast
       (worst residual 2.40 fF at slow)
   * - 25
     - demod_phase_swap and tail_mirror_ratio patched only the schematics. Once the demodulator and
       the bias generator carry a layout key, every bench simulates the netlist extracted from the
       unchanged GDS, and neither fault would be caught.
     - High
     - Each fault patches its block's layout script with its schematic and rebuilds the GDS in its
       build key, as cmfb_polarity does. Every inner net that a bench names is labelled on metal.
     - the four faults of signoff/rhimex.toml, each caught by its row in the sign-off run
   * - 26
     - offset_held read 5.9 mV against 6 mV as the 3 sigma of 30 samples, and psrr_mirror 74.55
       against 75 dB. Extraction lists the devices in another order and the drawn bias adds
       dummies, so every sample takes new draws, and a 3 sigma from 30 samples scatters by about
       14 %.
     - Medium
     - The offset bench ran once with 300 samples before drawing and once after, as design runs,
       and the README states where the 3 sigma stands. signoff/pending follows the new deal:
       psrr_mirror reads 75.5 dB on the drawn blocks and has left it.
     - offset bench, 300-sample design runs (3 sigma -4.92 to +4.72 mV before drawing and -4.27 to
       +4.21 mV after); offset_held and psrr_mirror
   * - 27
     - A drawn cell holding both followers would remove the nets that the benches hint at 2 V, and
       without those hints the slow corner once settled with both followers off while the
       estimate after the demodulator read a meaningless 39 zF/rtHz.
     - Medium to high
     - buffer stays a one-follower leaf with its five ports, placed twice, with its gate net
       labelled. The front-end bench fails when a follower output sits more than 0.1 V from the
       level of a follower held at the common mode, moved with the amplifier output.
     - frontend bench (follower_level_p_mv and _n_mv at every corner); loop, core_loop and the
       model decks on the drawn leaf
   * - 28
     - The results tables called supply_budget met on vdd alone (22.4 uA with vddl), and left
       unstated that noise_demod is per rms fF, sqrt 2 under a reading per peak fF.
     - Low
     - Both documents qualify the row and state the reference.
     - results tables; noise notes
