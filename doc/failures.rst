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
sample at ff_wcs_cold finishes. That option has not been applied, because it moves the THD of
the other cases by 0.5 to 1.8 dB and every row would have to be rerun with it. The case is
listed as pending.

Noise after the demodulator at the hot bcs crossings
----------------------------------------------------

The estimate after the demodulator is worst at ss_bcs_hot (ss, bcs, 3.0 V, 85 C) with
265.0 zF/rtHz, and reads 263.6 at fast_low_supply, both above the 250 held at the front end.
The front end itself gives 212.7 there, because RF falls to about 3.2 MOhm with bcs rhigh at
85 C. The fold over the odd harmonics adds 18 % (250.7) and the low-pass resistors add 86.0 in
quadrature. The slow devices cost little (en 30.2 against 28.8 nV/rtHz with ff devices at the
same passives), so this case tracks the fast corner. The band limit before the crossbar and the
smaller low-pass resistors that the design review asks for must be checked at ss_bcs_hot, which
is about 2 zF/rtHz worse than the fast corner.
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
