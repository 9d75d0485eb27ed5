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
     - The time is counted from the start of the ramp and never clamped. The row's text still
       says "from the end of the supply ramp", and counting from the start is the stricter
       reading of it.
     - startup bench
   * - 8
     - Nothing measured the demodulated output with no signal, although mismatch of the crossbar's
       charge injection and of the followers turns into a baseband output that reads as a field.
     - Medium
     - The offset bench also runs the clock with no signal and prints the demodulated output of
       each mismatch sample in mV (demod_zero_mv) and in zF of C1 - C2 (demod_zero_zf), with the
       demodulated gain of the same sample.
     - offset bench, printed figures
