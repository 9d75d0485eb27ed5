Design failures
===============

Each failure met while the first cut was built, with its cause and the fix. The runs are
schematic runs with ``signoff sim`` at the corner named.

CMFB common-mode error
----------------------

The first CMFB left both outputs at 0.92 V instead of vcm at every corner. Its diodes were sized
for 1.5 uA in each folding sink, but the folding sources give 4.41 uA and the tail takes 6.26 uA
at their operating drain voltages, so each sink needs only 1.2 uA. The degenerated pairs have
little common-mode gain, and the 0.2 uA difference moved the outputs by 180 mV. The cmc diode
was widened from 2.5 to 3.1 um and the degeneration cut from 2 to 1.4 MOhm. The outputs now sit
within 12 mV of vcm at all three corners.

Two bias blocks on one reference
--------------------------------

The first front-end bench fed the channel and the stand-alone OTA copy from one reference
current, so each bias diode took 0.5 uA and every current in both copies was halved. The noise
read 160 zF/rtHz and the input noise 32 nV/rtHz. Each copy now has its own 1 uA source, and the
figures became 157.5 zF/rtHz and 24.7 nV/rtHz at typical.

Operating point at the cold corner
----------------------------------

At the slow corner gmin and source stepping failed on the loop, front-end and chain benches,
and ngspice fell back to a transient operating point. In the front-end bench that fallback left
the stand-alone demodulator in a wrong state, and the noise estimate after the demodulator read
150 instead of 136 zF/rtHz. Every bench now gives .nodeset hints at the common mode (1.1 V at
the amplifier, 2 V after the followers), and every operating point converges by gmin stepping.

Demodulator kick-back at the clock edges
----------------------------------------

The start-up bench read 371 us at typical although the outputs settled within the supply ramp.
At every rising clock edge both amplifier outputs dipped by 21 mV for about 10 ns. The crossbar
switches' channel charge kicked the follower outputs by about 100 mV, and the followers' gate
capacitance carried a fifth of that back to the amplifier outputs. A 0.5 pF cap_cmim on each
demodulator input absorbs the charge, and the start-up figure is now under 0.4 us.

Non-overlap of the demodulator phases
-------------------------------------

Feeding each phase gate from the other phase's final net gave only 2.7 ns between the 50 %
points, under 1 ns from rail to rail. Two slow inverters in each feedback path fixed the timing
but made a ten-inversion loop whose operating point failed at the slow corner. One inverter
with L = 12 um, taken from the complementary phase, gives 12 to 14 ns of dead time with a
six-inversion loop that converges at every corner.

Follower current source
-----------------------

One w=10u source against the w=2u bias reference gave 2.42 uA instead of 2.5 uA through the
width mismatch. Five separate units of the reference size give 2.50 uA.

Sensor model initial state
--------------------------

OpenVAF's idt with a nonzero initial condition returns it at the operating point but restarts
from zero at the first time step, so the model left its orbit at once. The model now integrates
from zero and adds the initial position and velocity outside idt. A stopper 1000 times stiffer
than the spring rang near 0.9 MHz and broke through at a 1 us step, so it is 100 times stiffer.
With Q = 1000 the integrator's frequency error detunes the orbit, so the chain bench bounds the
step at a 512th of the period, and the envelope of C1 - C2 then moves by 0.14 % over the run.

Sign of the full-scale demodulation error
-----------------------------------------

The first THD run printed -200 % for the full-scale demodulation error. The reference was the
ideal demodulation of the buffered signal with the clock as it is, but the demodulator crosses
its inputs while the clock is high. The THD post script now takes ``--inverting`` for this
demodulator, and the error reads under 0.1 %.

Time step at the cold fast crossings
------------------------------------

The first run of the crossings stopped the thd bench at fast_cold (ff, bcs, 3.6 V, -40 C) with a
time step too small at 88.35 us, inside the falling clock edge at two and a half periods, and
ngspice named node iref. One of the 30 mismatch samples of the supply bench at ff_wcs_cold (ff,
wcs, 3.6 V, -40 C) stopped at the same instant. No other case and no locked corner fails this
way. The circuit is not at fault: rerun with reltol=1e-4 the same deck finishes, iref moves by
3 uV and vbp by 0.1 mV across that edge, and the THD reads -69.3 dBc. With method=gear and
reltol=1e-4 for every bench, the thd bench reads -68.1 dBc at fast_cold and every supply
sample at ff_wcs_cold finishes. Every bench of the project's configuration now runs with
method=gear and reltol=1e-4, and every row was rerun with it. Gear integration keeps the sensor
model on its orbit (the C1 - C2 amplitude moves by 0.15 % over the chain run at typical).

Noise after the demodulator at the hot bcs crossings
----------------------------------------------------

The estimate after the demodulator is worst at ss_bcs_hot (ss, bcs, 3.0 V, 85 C) with
265.0 zF/rtHz, and reads 263.6 at fast_low_supply, both above the 250 held at the front end.
The front end itself gives 212.7 there, because RF falls to about 3.2 MOhm with bcs rhigh at
85 C. The fold over the odd harmonics adds 18 % (250.7) and the low-pass resistors add 86.0 in
quadrature. The slow devices cost little (en 30.2 against 28.8 nV/rtHz with ff devices at the
same passives), so this case tracks the fast corner. The band limit before the crossbar and the
smaller low-pass resistors bring the estimate to 249.3 zF/rtHz there on the extracted core, and
ss_bcs_hot is now a corner of the project's configuration, so the noise_demod row holds it.
Generator vias under the risers
-------------------------------

The first drawn core matched nothing: every NMOS terminal, inp, inn, outp, outn and vbn were one
net with the substrate. With its default via coverage the kit's MOS generator puts Via1 and a
Metal2 strap on every diffusion stripe and over each gate bar, and the Metal2 risers of the core
crossed those straps. The devices are now generated with ``viasrc 0 viadrn 0 viagate 0``, and
the core script places its own vias. The gate bars are then only 0.16 um tall, so each gate via
gets a small Metal1 patch.

Resistors read back as wires
----------------------------

Before the layer fix ran, the extraction found no rhigh at all. Magic writes rhigh without nSD,
so the GDS read back has plain poly, and each RF and CMFB resistor shorted its two nets. The
KLayout step (layout/fix_resistors.py) now adds nSD and EXTBlock, 0.18 um around the body and
heads of every rhigh cell, before any check reads the GDS.

Guard ring as a wide line
-------------------------

KLayout's M1.e rule failed 25 times: a full-width Metal1 strap from each guard ring to its rail
made the ring a wide line, which needs 0.22 um to the gate bar where the generator leaves
0.21 um. Two 0.26 um stubs at the ring corners tie it to the rail instead. The rhigh generator's
default head vias also left Metal2 pads of 0.133 um², under the 0.144 um² minimum (M2.d), so the
strips are generated with ``vias 0``.

Gain at the slow corner
-----------------------

The slow corner read 3.80 mV/fF in the front-end bench, on the schematic and on the first
extracted core alike, which leaves no margin under the 5 % we keep below the 4.0 mV/fF limit.
Each RF segment was shortened from 151.3 to 150.9 um. The slow corner now reads 3.78 mV/fF and
the fast corner 1.70 mV/fF, against the 1.68 mV/fF kept above the lower limit.

Supply rejection of the first extracted core
--------------------------------------------

The first extracted core took the worst PSRR sample from 77.8 to 46.5 dB, with all 30 samples
within 0.5 dB of each other, so the loss was systematic. The extraction showed 6.8 fF from fbn
to the CMFB node sp and nothing from fbp to sn: the risers of RFn ran next to those of the CMFB
resistors, and the channel tracks put foldp beside tail and inp beside foldn. The tracks are now
mirrored about fbp and fbn, the RF risers are mirrored about the inputs, and the CMFB resistors
rise on the far side of the block. The worst sample reads 68.6 dB.

CMFB polarity fault lost with the layout
----------------------------------------

Once the benches simulated the extracted core, the planted CMFB polarity swap, a patch of
circuit/cmfb.spice alone, no longer reached any simulated netlist, and the startup row passed
with it. The patch now makes the same swap in layout/core.tcl, as a layout drawn from the
faulty schematic would have it, and the fault entry rebuilds the GDS. The outputs then end
2.1 V above vcm and the startup row fails.
Noise after the demodulator at the fast corner
----------------------------------------------

Summed over all odd harmonics, the estimate after the demodulator read 281 zF/rtHz at the fast
corner against the 263 printed by the first cut, which stopped at the 15th harmonic. The OTA
noise rises through the input capacitance and peaks near the loop crossover, and the square-wave
demodulator folds it down with weights of 1/k. Sweeps of a single pole before the crossbar showed
a floor near 237 zF/rtHz for the front end alone, set by the phase lost at fdrive and by the third
and fifth harmonics. We placed 25 kOhm of rppd and 40 pF after each follower and cut the low-pass
rppd from 200 to 75 kOhm (50 pF across the outputs keeps the corner near 20 kHz). The estimate is
now 248.3 zF/rtHz at the fast corner (``signoff sim signoff/rhimex.toml frontend --corner fast``,
schematic) and 249.6 zF/rtHz with ss devices, bcs passives, 3.0 V and 85 C (the same bench at a
corner of a configuration outside CI), so the margin is under 1 %.

Crossbar load in the linear estimate
------------------------------------

With a source impedance near 50 kOhm ahead of the crossbar, .ac with the switches frozen put the
low-pass capacitors on the crossbar input and read a third less in-phase gain than the clocked
channel gives. In the clocked channel the low-pass output holds its baseband value, so the
carrier harmonics see the low-pass rppd to a quiet node. The frontend bench now holds demp and
demn with bench capacitors for .ac and .noise, and takes the demodulated gain, which also refers
the low-pass noise, from a short clocked transient. That gain agrees with the chain bench within
0.4 % at every corner.

False operating point with the band limit
-----------------------------------------

At the slow corner gmin stepping settled the frontend bench in a state with both followers off,
the crossbar inputs at 0.2 V and the low-pass outputs slightly below ground. The gain looked
plausible, but the crossbar input noise read 70 nV/rtHz instead of about 400 nV/rtHz, and the
estimate 39 zF/rtHz. The rppd model warned of internal voltages out of range in that state. The
frontend, THD and offset benches now give .nodeset hints of 2 V at the follower outputs and the
crossbar nodes, and the operating point converges to the right state at every corner.

Follower current under the band limit
-------------------------------------

The band-limit capacitors and the crossbar's edges draw up to about 3 uA from each follower at
full scale, which the 2.5 uA follower of the first cut cannot source. The followers now carry
3 uA (six reference units), which raises the supply current at typical from 17.9 to 18.9 uA. The
demodulated gain at full scale is still 1.6 to 1.8 % below the small-signal gain at the three
corners. A smaller band-limit capacitor with a larger rppd reduces this (0.2 % with 75 kOhm and
20 pF) but puts the estimate after the demodulator near 255 zF/rtHz at the fast corner, so this
compression is kept and stands as an open item.

Reference of the full-scale demodulation error
----------------------------------------------

With the band limit, the crossbar input carries the crossbar's own edges with a time constant
near 1 us. The demodulation of the crossbar input against the clock then moved by about 1 % for
every sample that the switching instant moved, and the full-scale error read -0.25 % at every
corner whatever the gates did. The THD bench now runs a second transient at one tenth of full
scale, and the error is the full-scale demodulated gain against the small-signal one.

Start-up time clamped to zero
-----------------------------

The startup bench counted from the end of the 10 us supply ramp and clamped negative times to
zero, so the typical and slow corners read 0.0 us. It now counts from the start of the ramp and
reads 9.8 us at typical, 9.9 us at slow and 10.4 us at fast.

Loop margin with the band limit
-------------------------------

With 25 kOhm and 40 pF on its source, the follower no longer follows its gate at the loop
crossover, so more of its gate capacitance loads the amplifier output. The differential margin
at the fast corner fell from 63.3 to 60.3 degrees, against the 60 held on the schematic. Halving
the follower to 10 um2 brings it back to 62.4 degrees (``signoff sim signoff/rhimex.toml loop
--corner fast``, schematic). The offset at 3 sigma rises from 6.8 to 9.0 mV and the estimate
after the demodulator at the fast corner from 247.2 to 248.3 zF/rtHz. These were schematic runs
with estimated wire loads. On the extracted core the same bench reads 77.3 degrees at the fast
corner (``signoff run signoff/rhimex.toml``).

Mirror-image core
-----------------

The first build of the mirrored core wrote its GDS to ./outn.gds, because a loop variable of
the script overwrote the output path. The loop variable was renamed.

The first mirrored drawing lost 5.8 degrees of CMFB margin at the fast corner (67.7 against
73.5 degrees). Long shared tracks coupled the CMFB sense node to cmc and to the bias lines, and
the stray 11 fF across each CMFB degeneration resistor that the old tracks gave was gone.
Reordering the tracks and moving the tail fingers and sinks next to the axis recovered 69.5
degrees.

Putting the tail track between the fold and input tracks left the two places where inp and inn
(and foldp and foldn) change sides one track apart. Their extracted couplings differed by
0.043 fF and the PSRR without mismatch fell to 90 dB. With the fold tracks lowest, six tracks
below the input crossing, it is 101 dB.

Supply rejection of the mirrored core over mismatch
---------------------------------------------------

The mirrored core gives 101.2 dB without mismatch, but its worst of 30 mismatch samples is
74.6 dB, under the 75 dB held by psrr_mirror. Mismatch of the input pair turns ripple on the
folding nodes into a differential input through the input devices' gate-to-drain capacitance,
1.39 fF in each kit unit. Three drawings were tried (74.2, 75.4 and 74.6 dB at the worst
sample). The second passed only because a 0.043 fF asymmetry between the crossings cancelled
part of one sample's error, and it cost 11 dB without mismatch. A core with every extracted
coupling moved to ground reaches 75.2 dB, so routing cannot close the gap. The row stands open.

Band limit across the followers
-------------------------------

With the band limit only across bufp and bufn, the crossbar's switch charge had no common-mode
path. It kicked both amplifier outputs by 28 to 48 mV peak to peak at every clock edge, and the
startup bench read 398.7 us. A 4 pF cap_cmim from each crossbar input to ground brings the kick
to 0.75 to 1.52 mV at the six corners and start-up to 9.7 us. The capacitors across were cut to
18 pF, so the differential pole stays where 40 pF to ground on each side put it.

Follower gate against distortion
--------------------------------

Restoring the follower gate lowers the offset, but THD at the amplifier outputs fell from
-72.3 dBc at 10 um2 to -67.6 at 20 um2 and -62.5 at 40 um2. The gate capacitance carries the
crossbar's chopped load current back to the amplifier outputs. The follower is 30 um2 (-64.7
dBc, 5.5 mV of offset at 3 sigma).

Noise after the demodulator held at 237
---------------------------------------

The estimate after the demodulator stays at 246 to 247 zF/rtHz at the fast corner and at
ss_bcs_hot, against the 237 held by noise_demod_held. Three attempts were recorded: the follower
at 20 um2 (247.7), larger gates of 40 and 80 um2 (247.1 and 247.0, the latter at 64.5 degrees of
margin), and the band limit and low-pass rebalanced (best 246.4 with 18.75 kOhm and 24 pF in the
band limit, within the 80 pF of cap_cmim). The front end alone gives 213 zF/rtHz at ss_bcs_hot.
The band limit's phase and the fold take that to 238 with noiseless followers, and the low-pass
resistors add 54 in quadrature, so about 244 is the floor for any follower or band limit. Only a
quieter front end or smaller low-pass resistors (a higher corner or more capacitance) can reach
237. The row stands open with 246.4 as its best figure.

Kick to vss alone
-----------------

Kicking each stator to vss alone left a ring of 53 fF at typical and 44 fF at the fast corner,
against the 80 fF expected. While one stator was pulled down, the other followed its saturated
amplifier output to about 0.6 V, which halved the differential drive. Each stator is now held at
vcm during the other stator's kick, and the ring is 91 to 93 fF at typical, slow and fast.

Ring comparator
---------------

The first comparator, one stage with current-mirror gain into an inverter, did not toggle at
10 mV, had 5 to 13 mV of systematic offset and 1.4 us of delay at 50 mV. Its output node swung
rail to rail and took microseconds to leave a rail. A resistor-loaded preamplifier with a bounded
swing, a second stage that swings about 1 V and a current-limited output stage replaced it.

Disabled, it first drew 64 uA. Holding decide low opened a path from the mirror diode through
both second-stage devices, whose gates the idle preamplifier leaves at vdd. Holding decide and
swing high brings it to 1 pA.

Its offset from mismatch was 2.0 mV sigma, mostly from the small second-stage pair behind a
preamplifier gain of 11. Reshaping the input devices to W/L = 4 at the same 100 um2 raised the
gain to 14, for 1.67 mV sigma.

Finder logic bench
------------------

The first run of the logic bench flagged every find for drive_en moving, because its monitor
sampled the clock edge at which done and drive_en rise together. The check now stops once done
or fail shows. With a 25 ns model step the bench took 2 min 14 s. The resonator is now stepped
every 100 ns by its exact transition matrix, with each crossing placed by interpolation within
the step, and the bench takes about 40 s.

The nominal word first written down, 118702, gives 28300.76 Hz. The logic uses 118699, which is
28300.05 Hz at 4 MHz.

Time step of the find bench
---------------------------

The first whole find on transistors had not ended after 50 minutes. Three things were found:

- The sensor model at rest rejected about 40 % of its time steps. Its integrals near zero were
  held to the simulator's absolute charge tolerance, so the step chased femtometres of motion.
  The model now keeps each integral a million times smaller and scales it up after idt, which
  leaves the chain bench's figures unchanged and took two periods at rest from 71 s to 11 s.
- An analog 4 MHz reference cut the time step at each of its edges: half a drive period took
  4160 time points, against about 530 for a whole period without it, so a find would have
  taken hours.
- An operating point before the transient started Icarus twice, and the second copy found no
  ports, so the logic sat disconnected. The deck takes its period from .csparam and runs the
  transient alone.

With the logic connected, the first find stopped on a time step too small at the first
demodulator clock edge: the logic's output bridges switched in 0.2 ns, and the level shifter
and the demodulator's clock inverter followed faster than the solver could. The bridges now
switch in 5 ns.

The next find ran to its end, and its word was within 0.16 Hz of the ring, but Icarus printed
"time reversal" errors three to five times a run, which void it. When the logic changes an
output, d_cosim cuts the time step back to that instant, and when ngspice then rejects the
shortened step it retries at an earlier time than Icarus has already reached. Neither holding
the logic's input edges back by 100 ns nor an XSPICE digital oscillator as the reference
removed them, and an output delay in d_cosim longer than the time step stopped every run with
a time step too small at the first output edge. The reference now runs inside Icarus (a bench
wrapper, benches/finder_cosim.sv), and the logic holds the drive low during a find, so its
outputs change about 30 times a find instead of about 180.

In the runs at the six corners that followed, five finds ended with no error. At ss_bcs_hot
Icarus printed one time reversal and ngspice stopped on a time step too small in the demodulator
clock's level shifter, 40 us after done, when the drive and demclk resumed. The find itself had
ended. The bench now stops 0.6 period after done, which leaves the word and done on the record.

Operating point of the chain bench at the slow corner
-----------------------------------------------------

With the band-limit capacitors across the followers, the chain bench's first operating point at
the slow corner failed gmin and source stepping and fell back to a transient one. Its figures
came from the transient's own operating point, which converged, so they stood. The bench now
gives the same hints at the follower and crossbar nodes as the frontend bench, and the operating
point converges by gmin stepping with the same figures (2.031 mV/fF at slow, 1.440 at typical).

Finder logic as large as before
-------------------------------

The first cut of the gated logic kept both time stamps of the last ring pair (16 and 17 bits)
and a 26-bit lead to the peak, and came to 182 flip-flops and 19,600 um2 in the yosys count, no
smaller than the 193 flip-flops of the first finder. The pair is now kept as an age in half
cycles, taken from the hold-off counter widened to 8 bits, and the lead has 8 fractional bits.
The count is 166 flip-flops and 17,600 um2, with the same finds and phases in finder_rtl. Only
11 of the flip-flops and the two clock gates see the 4 MHz reference in normal operation.

The logic bench's first count of gated clock edges in normal operation read 978,433, because the
count's start was an initialised variable in an unnamed block, and that initialisation runs at
time zero. It is now assigned where the stretch of normal operation starts, and reads 0. Icarus
also refused a conditional expression assigned to the sequencer's enum state ("requires an
explicit cast"), which is now written as if and else.

Find bench in passes
--------------------

The first run of the bench in passes refused its own record, because it compared the two logic
passes up to done, and cmp_en falls at the end of the count, a few cycles before done, only in
the pass that saw the ring. The readout ran on the first pass's schedule, which is valid up to
the end of the count, so the passes are now compared up to the fall of cmp_en.

Channel model without an output limit
-------------------------------------

The channel model's OTA gave 0.5 gm vd a side without bound. Against the 30 kOhm kick switches
it held the stators 0.30 V apart, where the transistors hold 1.08 V, so a kick at model level
would leave about a third of the ring. Each side is now limited by a tanh to imax, which is
fitted from the core at the corner with 0.5 V across its inputs and its drains held at vcm.

imax comes out at 1.32 uA a side at typical, below the 2.25 uA that the drawn branch currents
suggest. On the side whose input device is off, the PMOS cascode's gate holds the folding node
near 3.0 V, which leaves the folding source about 0.26 V and takes it out of saturation. imax is
therefore measured and not derived from the bias.

The model's outputs have no rails. During a kick they end near +7 and -5 V, where the transistors
end at 3.2 and 0.0 V, and the extra swing returns about 1 uA through RF into the stators. The
model holds the stators 1.02 V apart against 1.08 V on the transistors, about 6 % less.

Level shifters without vddl
---------------------------

With vddl absent both pull-downs of the up-shifter's latch are off. Alone, with vdd at 3.6 V and
vddl at 0 for 20 ms, the first latch's output reached 3.6 V within about 1 ms at ff, fs and sf
and 85 C, and 2.98 V at ss and 85 C. At tt and 27 C and at -40 C it sat with both nodes
near mid-rail, and the output inverter drew 23 to 68 uA from vdd. On the readout at the fast
corner the supply-sequencing bench read 3.6 V on the kick switch gates, the comparator enable,
clk, drive_out and drive_en_out.

An NMOS from the latch's reset node to vss, gated by set_b, was added first, so that the latch
regenerates towards a low output once set_b is high. A DC sweep of vdd with vddl absent still
stayed at a high output at every corner, because in that state the off set pull-down's leakage
holds set_b low and the new device's gate at 0. An always-off PMOS from vdd to set_b, whose
leakage is twice the set pull-down's at fs and 85 C, now lets set_b drift up from the high
state, and the NMOS completes the flip. Neither device carries more than leakage once the latch
has settled (0.35 nA at ff and 85 C), and the clock edges moved by under 1.5 ns.

A first version of the bench ramped vdd from zero. Below the thresholds of the hv devices every
node follows the ramping supply through its capacitances, to 0.2 to 0.36 V, and no gate can turn
on at that supply. The bench now starts with vdd up, as the case describes, and takes every
maximum over the whole run.

Operating point of core_loop at the slow corner
-----------------------------------------------

core_loop's operating point at the slow corner failed gmin and source stepping and fell back to
a transient one, in the first op and in two of the four AC runs. The same follower and crossbar
hints as the chain bench let every op converge by gmin stepping. The slow margin moved from
95.45 to 95.53 degrees, which suggests that the fallback point was slightly unsettled. Typical
and fast did not change.

Ring off quadrature after a find
--------------------------------

The first model-level finds with the product window left 7.6 to 8.6 fF of C1 - C2 at the
demodulated output 24 periods after done, against 3.8 fF (1 % of full scale). The ring at done
was 39 fF, and it lay 13 to 14 degrees off quadrature with demclk, at all three resonances.

During a find the crossbar is held, so the low-pass behind it (73.8 kOhm a side, 50 pF across)
loads the band limit (44.6 kOhm a side, 20.1 pF across) as a resistor in series with a
capacitor at the carrier. Once the crossbar chops, the low-pass capacitor holds nearly DC and
the load becomes almost resistive. The ring at the crossbar input then moves about 12.5 degrees
earlier than where the comparator saw it during the count (23.8 degrees of lag held, 11.3
chopping, from a run of the model alone and from the fitted values). The comparator's delay
added 1 to 2 degrees more. The logic's timing of the peak itself was within those 2 degrees.

The logic now advances the restart by 5.5 reference cycles beyond the synchroniser's 1.5,
which is 13.3 to 14.7 degrees over the resonance range. The residual fell to 0.3 to 1.0 fF
with the same finds, and finder_rtl's phase check takes the ring's peak at the crossbar input
once it chops. Across the resistor and capacitor corners the load's shift moves from 10 to
14.6 degrees, by a calculation from the same values, so the advance is a typical figure.

Current of the finder logic in normal operation
-----------------------------------------------

The finder_idle row asks for at most 1 uA from vddl in normal operation, from the routed
netlist with the activity of a gate-level run (OpenSTA, typical library). Three attempts are
recorded, each a whole run of the finder_flow bench:

1. The flow's stock clock tree padded the always-clocked branch with six buf_8 delay buffers to
   match the clock gates' insertion delay, built the tree of buf_8 and buf_16 and added dummy
   loads. It needed 104 hold buffers and read 9.5 uW (7.9 uA).
2. The tree was built of buf_1 to buf_4 with no insertion delay and no dummy loads. The logic
   read 4.36 uW (3.63 uA): 2.85 uW in the eleven flip-flops on the reference (the start
   synchroniser, the 7-bit counter and the output), 0.76 uW in the clock buffers, 0.13 uW in
   the two clock gates and 0.23 uW of leakage.
3. The counter's five upper bits moved behind a third clock gate that opens on a borrow from
   the two low bits, and the output flip-flop moved to the gate that opens once each half
   period. The outputs are the same cycle for cycle (finder_rtl's 25 finds gave the same errors
   and phases). The logic read 3.48 uW (2.90 uA): 0.71 uW in the two low bits, 0.63 uW in the
   start synchroniser, 0.67 uW in the reference's clock buffers, 0.27 uW in the three gates and
   0.24 uW of leakage.

OpenSTA adds each flip-flop's unconditional CLK power group to the state-dependent ones, so a
flip-flop on the reference reads about 53 fJ a cycle against the 21 to 31 fJ of its Liberty
tables. Read without that, the third attempt would still be near 2 uA. Stepping the start
synchroniser with the upper bits would save about 0.5 uW more, but a start would then need a
pulse of at least 1 us and wait up to 3 us, and the logic would still draw about 2.5 uA. Any
logic that keeps a 250 ns resolution needs flip-flops, a clock gate and a clock buffer on the
reference, so the row stays open with 2.90 uA as its best figure.

Flow of the finder logic
------------------------

- ORFS maps every adder to a Kogge-Stone tree unless SYNTH_OPERATIONS_ARGS is set. The finder
  has no multiplier, so -booth alone leaves yosys's own adders, about 530 um2 smaller.
- read_vcd annotated only the 36 ports while the VCD held only the top-level nets, and the
  power was then the default activity. The bench dumps two levels of the netlist, and fails
  unless read_vcd annotates every pin.
- At 75 % utilisation two Metal3 spacing violations between the clk_ref pin and VDD at the die
  edge stayed until the 20th routing iteration. At 85 % the router clears in five.
- OpenROAD 26Q2 refuses report_power -highest_power_instances. The bench uses -instances.
- A `make -n` of a target that runs the flow passed -n through signoff to the flow's own make,
  which stopped midway. flow/run.sh drops the calling make's flags.

Model outputs beyond the supply during a kick
---------------------------------------------

The channel model's OTA current was limited to imax, but its outputs were not limited. During
the kick of a product-window find they reached about +7 V and -5 V, and the demodulated node about
8 V, where the transistors stay between the rails. Each model output now meets a steep smooth limit
(a softplus knee 20 mV wide into 0.1 mS) at the core's output range, fitted at the corner from a
second core whose drains are free and which has 0.5 V across its inputs. At typical the range is
0.018 to 3.179 V, and during the model bench's kick the model's outputs stay within 0.01 to 2.21 V
against 0.01 to 3.24 V on the transistors. The model's ideal CMFB still holds the common mode at
vcm, so the high output stops short of the transistors'. The stator separation of the kick came
to 1.080 V on the model against 1.076 V on the transistors (1.02 V before), and model_agreement
moved from +0.22 to +0.20 %.

Follower gain bench with a held low-pass
----------------------------------------

The follower's own row first loaded it with the band limit and 75 kOhm of rppd to a held node, as
the front-end bench's .ac does, and read 0.596 in phase against the 0.785 that the channel's gain
budget asks. A clocked run of both followers and the demodulator gave 0.884 of 2/pi at typical.
With the crossbar switching, the demodulated output comes back through the crossbar and cancels
8/pi^2 of the fundamental current in the rppd. The bench now drives the far end of the rppd with
0.8106 of the output about its held level and leaves out the returned harmonics, so it reads a
little low (0.827 against 0.884 at typical).

Labels moved onto contacts
--------------------------

Magic moved a port label placed at a via or contact point onto the cut layer, where the extracted
netlist lost the port (vss on the substrate tap of the follower, follower on a via2, several bias
ports). Every label is now placed on bare metal beside the vias.

Drawn bias generator
--------------------

- Splitting the w=2u vbp diode into two w=1u units made the w=2u follower source unit mirror 3.7 %
  less at the slow corner (0.490 uA, under the 0.5 uA that the band limit needs), because a
  narrow reference does not mirror exactly into a wider device. xm4 stays one w=2u device, the
  size of the followers' own units.
- The NMOS mirror is now drawn in units of w=0.5u l=4u, so xm2 mirrors exactly half of xm1,
  about 3.4 % more than the single w=1u device did beside a w=2u one. Every bias current rises
  with it, and the channel's vdd current at typical went from 18.90 to 19.48 uA, inside the
  20 uA budget.
- The vdd rail, placed for w=1u devices, overlapped the top gate bar of the w=2u diode and
  shorted vbp to vdd in LVS. The rail moved up to 4.3 um above the row.

Drawn demodulator
-----------------

- The kit's cap_cmim generator capped every plate at 30 um without a warning. The script passes
  wmax and lmax of 75 um, inside the kit's 5625 um2 a plate.
- An rppd head has only 0.16 um of Metal1, too little for a via, so the head's Metal1 is extended
  outward. Stripes of w=0.3 and 0.5 um broke M1.d and V1.c1 and take a 0.43 by 0.21 um pad. At
  the l=0.4 um PMOS pitch the drops broke M2.b, M3.b and M4.b, so each stripe steps 0.45 um
  outward on Metal2 with an end cap for M2.c1.
- With the clock logic beside the crossbar under the inp and inn bottom plates, the clock
  coupled unequally into the two plates (2.55 against 0.87 fF from one phase). Under the
  band-limit plates to ground, which screen it, every clock net couples into inp and inn, and
  into filterp and filtern, within 0.11 fF.
- In the channel, the front-end bench's operating point failed with the extracted demodulator:
  gmin and source stepping both failed, ngspice fell back to a transient operating point, and
  the bench's 1 F hold capacitors then left the followers off (bufp at 0.23 V). The front-end
  bench's follower-level check stopped the run. The series node between the off PMOS pull-ups of
  a NOR gate has no DC path, and the extracted coupling capacitances left it undefined. rshunt
  of 1 TOhm on every node (the configuration's [spice] options) mends it and leaves the
  schematic's figures unchanged to four digits.

Transient operating point with the extracted demodulator
--------------------------------------------------------

The first sign-off run on the drawn bias, followers and demodulator noted that some operating
points of the offset and supply benches converged only by ngspice's transient fallback. Under
mismatch, gmin stepping failed in 12 of the 30 offset samples and 16 of the 30 supply samples,
and source stepping then failed in three of them. Before drawing, none of 300 offset samples
needed either. The benches now hint the demodulator's labelled clock nets at their state with clk
low (clock_b, straight, straight_nor, straight_late, the pull-up nodes and crossed_b high, the
others low), and gmin stepping no longer fails in any sample of either bench. The figures did
not move: the offset's 3 sigma stayed at -4.9 to +4.6 mV and the worst PSRR at 75.5 dB.

CI time with the finds at three corners
---------------------------------------

The first whole CI run on the drawn blocks took 29 min 45 s on 8 cores, at the edge of the
30 minutes that CI aims at. The finds on the channel model at slow and fast add about 40 minutes
of core time, and signoff starts the runs of the specification's rows first, so the short benches
took the cores for the first 8 minutes and the find benches, the flow and the last finds on the
model ended the run with half the cores idle. Rows of the long benches included ahead of the
limits file did not move them, because signoff merges the specification's rows first whatever the
include order. make test now runs every configuration at the same time, so that the four drawn
blocks' own runs share the cores with the channel's instead of running before it. The next whole
CI run took 29 min 26 s, still within 34 s of the aim, because the channel's own runs take about
200 minutes of core time, so the margin stays open until the find benches cost less.
