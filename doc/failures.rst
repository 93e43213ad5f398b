.. ---------------------------------------------------------------------------
.. failures.rst   design failures met, with cause and fix
.. ---------------------------------------------------------------------------

=====================
oloid-rms design notes
=====================

Each design failure met while the schematic was brought up is recorded here
with its cause and its fix. Figures are from ``signoff sim`` runs at tt on the
schematic unless another run is named.

1 Squarer servo oscillation in the closed loop
==============================================

The RMS loop (squarer, filter and capacitor, with the feedback copy ideal)
held 1.012 nA from its operating point at 1 nA DC and then drifted to 1.2 nA
within 20 ms. The floating source S1 of the squarer is servoed from the drain
of its input device through an nfet follower into the S1 sink. The follower's
fixed 1.25 nA bias puts a pole at its output, while the servo crossover grows
in proportion to Iin (Iin/(n UT C), C being the input node capacitance). The
loop was marginal at 1 nA and oscillated with growing amplitude at a few tens
of kHz, which the exponential devices rectified into the drift.

Fix: a 0.13 pF capacitor across the follower (input to output) makes its
output track the input above the follower pole, the S1 sink was made four times
smaller, and a 0.1 pF capacitor on the input node fixes the ratio of crossover
to S1 pole, both of which scale with current. The loop then held 1.0013 nA at
1 nA and 10.03 nA at 10 nA over 20 ms, with no activity on the servo node.

2 Squarer lag at 1 kHz
======================

With ideal rectified sines in, the squarer read 0.27% high at 20 Hz but 1.78%
low at 1 kHz. Its loop devices (two of W=56 L=2 on the diode-connected input
line, two of W=28 L=2 on the feedback line) put about 0.5 pF on gate lines
whose impedance is n UT/I, so the log-domain lines lagged the rectified
waveform near every zero crossing.

Fix: the loop devices were halved (W=14 and W=28, L=2, still at IC 0.001 or
less at 17.3 nA). The 1 kHz error fell to -0.56%, the 20 Hz error stayed at
+0.28%.

3 Rectifier ringing after each zero crossing
============================================

The first rectifier (differential pair into a 3.9 pF integrator, a
proportional path of about 50 nS and a Monticelli class-AB control) met its
DC figures, but in the assembled converter its rectified output averaged
0.941 nA against 0.900 nA for a 1 nA-RMS sine, with an RMS 7.5% high. After
each crossing the output rang for about 100 us with swings of 0.4 nA, and both
output devices conducted in turn, so each copy counted the ringing current as
signal. The converter read +4.5% against its own +-1 nA DC output. A square
edge took 192 us to reverse against 5 us.

The cause is windup. The proportional path saturates at a few nA, after which
the slow integrator has to slew through the dead zone and overshoots.

Fix: the drive became two flipped-voltage-follower cells that compare IIN with
the integrator output, one pushing the nfet line through a 1:1 pfet mirror and
one draining the pfet line, so that push times pull is fixed and the drive
grows exponentially with the deviation in either direction without
saturating. The integrator only holds DC (0.13 nA tail, 1.8 pF), and the line
diodes equal the output devices. The 1 nA square now reverses in 60.5 us
(was 192 us), the phase margin is 58.8 deg at tt, and the converter read
+0.93% against its own DC output (``function`` at tt, before the filter change
of note 7). The reversal still
misses 5 us because the exponential drive into log-law line diodes has a
voltage gain of about one, so IIN still swings +-20 mV per crossing.

4 Squarer current under supply ripple
=====================================

The supply bench read a squarer current shift of -11.0% at +1 nA (-10.2% at
-1 nA) under the 50 mVpp 1 MHz square. The squarer alone, with ideal input
currents and its output into a pfet diode, shifted -4.2%; with its output
held by an ideal 1.2 V source it shifted 0.03%. The output node follows VDD
through the filter's pfet input diode, and that 1 ns swing on the squarer's
output cascode drain is what moves the mean. Bypassing the squarer's cascode
gate line (VK) and its pfet bias line did not change the figure. Not fixed.

5 Start-up overshoot
====================

From a ramped supply the pin output stays below 0.1 pA for about 5 ms, then
overshoots to 17 times its final value at tt and decays, so it takes 53 ms to
settle within 1% (44.8 ms at ss_cold, 50.4 ms at ff_hot). A probe run at tt
(the top's leaf cells wired with 0 V probes in ISQ and IFB) shows the cause.
Near the end of the 1 ms ramp the squarer current spikes to 8.7 uA while the
feedback copy is still at 13 pA, so the filter capacitor is charged to 0.36 V
within 0.5 ms and the loop's own output reaches 9.3 nA at 1.5 ms. The squarer
current is not bounded, against the intent of the architecture (30 to 100 nA).
The pin then follows only after about 4 ms, because the trim mirror's large
pfet gate line has to be pulled down from VDD by IREP. From 9.3 nA the loop
decays with IOUT squared settling at tau/2, which takes about 50 ms to reach 1%.
Not fixed. A bound on ISQ at the filter input is the next step.

6 Triangle stimulus of the accuracy command
===========================================

The piecewise-linear triangle of the accuracy command stopped one edge short
of the end of the record, so it held its last peak for 0.4 ms inside the
measurement window and its RMS was 4.3% high. Its unit test (RMS of the
generated waveform over the window) caught it before any run. The waveform
now runs one period past the end.

7 No operating point at ss_cold
===============================

The filter, and with it the whole converter, had no operating point at ss,
1.62 V and 0 C. Gmin and source stepping failed, and raising the iteration
limits did not help. The ss model card gives the nfet and pfet bins at
W=0.42 L=20 a negative Pclm. The kit's start-up file sets ng_nomodcheck, so
ngspice does not stop on the bad parameter and the model returns NaN, on which
every stepping method fails. The filter's VK diode used that size, and so did
the splitter's VCP stack.

Fix: both were widened to W=0.5 L=20, which every transistor size in the cells
now avoids. The filter's I0 sink and its bias cascodes sat in triode with the
splitter's real VCN (CAP is only 0.15 to 0.45 V), so the sink now sits on CAP
without a cascode. Its drain then moves with CAP, which tilts the filter's DC
error by about 1.2% between 0.3 and 10 nA at tt. The function bench runs at
all three corners again (0.70, 0.74 and 0.57% at ss_cold, tt and ff_hot in the
whole sign-off run).

8 Averaging capacitor fault not caught
======================================

A capacitor drawn as one MIM unit with mult=20 has 5 pF, not 100 pF, because
the kit scales only its mismatch with mult. The ripple row did not catch it:
the pin ripple rose only from 0.54% to 2.1% at tt, because the trim mirror's
large gate line adds a second pole of about 2 ms after the filter. The planted
fault stays as a listed miss until a row sees the filter's own time constant.

9 Back end: supply ripple, start-up and trim line
=================================================

The back end (squarer, filter, splitter, output and trim mirrors) was
revised for the supply, start-up and trim line findings. Figures are from
``signoff sim signoff/oloid_rms.toml BENCH --corner CORNER`` on the schematic
unless another command is named.

9.1 Supply ripple was a measurement artefact
--------------------------------------------

The inner nodes of the squarer and the filter were saved through the
ripple with the ripple on the filter's supply alone (the case that gave
-10.5%). The mean of every squarer node over the 100th period moved by less
than 0.1 mV from its operating point, and the mean drain current of the
squarer's output device XKD moved by -0.02%. No node stores edge charge.
The ISQ node follows VDD by 45 mV through the filter's pfet diode, so the
probe carries about 1 fC in 1 uA spikes at every edge. ngspice takes a
first-order step after each breakpoint, and a mean over the computed points
then counts those spikes unevenly. The alternating +4.3 and -2.3 nA of the
first review are the trapezoidal ringing of that node from step to step,
and single periods read from -60% to +5%.

The following table gives the shift at tt with the old mean and with a
charge integrator (a capacitor charged by the probe current less its DC
value, which is integrated by the same rule as the node).

.. list-table::
   :header-rows: 1

   * - Run
     - Mean over the points
     - Charge integrator
   * - step limit 10 ns
     - -10.47%
     - +0.114%
   * - step limit 5 ns
     - -3.62%
     - +0.127%
   * - step limit 1 ns
     - +0.097%
     - +0.088%
   * - Gear, step limit 10 ns
     - -15.83%
     - +0.053%

Fix: the supply bench now reads the shift from the charge integrator, and it
probes ISQ between the core's ISQ_SQ and ISQ_LPF ports. No cascode was added
to the squarer. ``benches/supply_blocks.sp`` (``signoff sim
benches/review.toml supply_blocks``) applies the ripple to one block's
supply at a time with the same integrator.

9.2 Start-up
------------

The splitter's kick latch (K) never rises during a 1 ms ramp, because its
latch pulls S up with VDD, so it cannot mark the end of start-up. A new
detector charges a 0.5 pF MIM capacitor (D) from a weak copy of the settled
bias through a VCP cascode, and an inverter drives HOLD high until D crosses
its threshold, about 0.2 ms after the bias has settled at tt. HOLD clamps CAP
to VSS through two stacked long nfets. A first MOS capacitor on D was
depleted at low voltage and let D follow the ramp, so HOLD never rose.

Clamping CAP alone made start-up worse (47.1 ms, peak over final 42 at tt).
With IOUT near zero the output mirror line and the filter's FB line rise to
VDD, and after the release IOUT needs milliseconds to pull them back, while
the squarer, with IFB near zero, drives CAP to 0.35 V. During HOLD both
lines now carry a 3 nA preset from the filter's I0 mirror, so their
currents decay onto IOUT from above and IFB never lags IOUT. CAP then rises
from VSS without overshoot.

9.3 Trim line follower
----------------------

The trim diode's cascode was removed and its drains drive the 46 pF gate
line through an nfet follower on a 10 nA tail (2.5 nA from the splitter's
new IBTRIM output, mirrored 1:4). A 6 pF MIM capacitor from the diode drain
to VDD sets the follower loop's crossover. With the follower four times
W=100 L=0.5 the diode keeps 179 mV of VSD at 1 nA (133 mV with W=100, and
28 mV with W=4 L=1, which raised the gain by 40%). The cost is a level
dependence: g32 is 1.0122 at 1 nA and 1.0026 at 10 nA (1.0101 and 1.0088
before), because the diode's VSD now grows with current while the output
units sit at the cascode level. The trim bench also shows 7.6 dB of peaking
at 10 nA, where the loop crossover passes the follower pole.

9.4 Results and open rows
-------------------------

The rows after these changes are given in the following table.

.. list-table::
   :header-rows: 1

   * - Row and corner
     - Before
     - After
   * - supply_ripple, tt, ss_cold, ff_hot
     - -10.8%, -11.1%, -10.4%
     - +0.46%, +0.86%, +0.47%
   * - startup, tt, ss_cold, ff_hot
     - 53.3, 44.8, 50.4 ms
     - 27.3 (diagnostic deck), 29.7, 25.6 ms
   * - settling, ff_hot
     - 
     - 19.8 ms
   * - power, tt
     - 0.379 uW
     - 0.403 uW
   * - ripple with the cavg_mult fault, tt
     - 2.1%
     - 6.16% (caught)
   * - gain_untrimmed, ss_cold, 30 samples
     - sigma 9.15%, -14.2 to +30.5%, 3 outside
     - sigma 10.8%, -16.1 to +31.9%, 8 outside

The gain spread grew and is not yet explained. The devices of the back end
were not resized for matching.

10 Back end: matching and trim level
====================================

The untrimmed gain spread was sigma 10.6% at tt and 10.8% at ss_cold (30
samples). A table of each device's share (1 mV on each threshold, weighted by
AVT/sqrt(WL)) put the filter at 3.6%, the output mirror at 2.2%, the squarer
at 1.5% and the trim mirror at 1.1% of sigma(G) at tt. The largest shares were
the filter's I0 mirrors (XPA, XPB, XPY, XPZ at 32 um2 and XIZ, XIP at 16 um2,
about 1.1% each), the replica copy of the output mirror (1.3% a half) and the
squarer's IFB pair (0.9% each). Figures below are from ``signoff sim
signoff/oloid_rms.toml BENCH --corner tt -j 1 --schematic`` unless another
command is named.

10.1 Sizes kept
---------------

The devices that were enlarged and kept are given in the following table.
Every one carries a DC or slow current. The filter keeps its old sizes
(section 10.2).

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Before
     - After
   * - Output mirror
     - every half of XMD, XMF, XMR
     - W=8 L=4
     - W=16 L=4
   * - Squarer
     - XA, XB (IFB line)
     - W=14 L=2
     - W=40 L=5.6
   * - Trim mirror
     - MN0, MN1
     - two of W=8 L=8
     - ten of W=2.4 L=12

The squarer's IA2 pair (XC, XD) was left at W=28 L=2, because its line
carries the rectified waveform (note 2).

10.2 Enlargements that failed
-----------------------------

The filter's input and FB mirrors (XPI, XPC, XPF, XPG at W=100 L=4) and its
loop devices (XA to XD at W=56 L=4) gave a settle row with a peak over final
of 24.6 (27.8 ms) with the old output mirror. From the zero-input state the
FB and TB lines lag IOUT, so IY runs high and CAP overshoots, as in design
review R6. They were returned to their old sizes.

The output mirror at W=36 L=6 a half (seven times the gate) gave a peak over
final of 1.54 with the old filter, and with the kept filter sizes the settle
row missed (not within 1% at 60 ms, peak over final 5.8). The IN line then
lags IOUT after zero input and IFB with it. At W=16 L=4 a half the settle
row read 16.9 ms with a peak over final of 1.0025.

The filter's IB line at W=8 L=16 a unit, with its presets at W=40 L=8, made
start-up miss at 50.5 ms with a peak over final of 20. The line carries 3.2
times its old gate on 0.625 nA, so the I0 sink is not up when HOLD falls and
CAP overcharges. With the old IB line the row read 27.5 ms. The units are now
W=4 L=16, and the presets are W=5 L=2, so that the line holds less gate than
before (24.3 ms).

With the follower bias XIF at W=4 L=16 the settle row broke into a limit
cycle of +-3.7% at 47 ms whose mean stayed at the reference. XIF sits on the
servo node N of note 1, and at W=2 L=8 the row read 18.0 ms with a peak over
final of 1.0021. The cause was not isolated further.

The filter sizes that were left (XPA, XPB, XPK, XPY and XPZ at W=16 L=16,
XI1, XI2, XIZ and XIP at W=4 L=16, XMD and XMC at W=28 L=8) cut the filter's
share from 3.6% to 2.5% and met the settle and start-up rows at tt, but the
settle row missed at ff_hot (42.2 ms, peak over final 9.0, against 10.5 ms
with the old filter and the other blocks new) and start-up missed at ss_cold
(not within 1% at 60 ms, 1.035 nA at 40 to 50 ms against 1.016 nA). The old
output mirror or the old trim mirror left the ff_hot figure at 42.2 ms, so
the filter alone causes it. Which of its lines does was not isolated, and
the filter was returned to its old sizes.

10.3 Trim gain against level
----------------------------

With the line follower, g32 read 1.0122 at 1 nA and 1.0026 at 10 nA at tt
(``signoff sim benches/review.toml trim --corner tt``). The diode's VSD is
its VSG less the follower's VGS on a fixed tail, so it rises about 90 mV a
decade, while the copies' VSD under the fixed VCP line falls by as much.

The copies' cascodes now take their gate from a line vct that a pfet XMQ,
at the copies' cascode density, hangs one VSG below the diode drain. XMQ
takes IREP/10 from that drain through an nfet copy (XMN2 and its cascode
XMNC2), so the diode has 115.5 units and carries 1.1 IREP. Every copy's
drain then sits within 13 mV of the diode's at 1, 3 and 10 nA. The attempts
are given in the following table, from a copy of the trim bench printing
the gain at code 32 with IN at 1, 3 and 10 nA.

.. list-table::
   :header-rows: 1

   * - Copy into XMQ
     - g32 at 1 nA and 10 nA, tt
     - Change
   * - none (follower only)
     - 1.0122, 1.0026
     - 0.96%
   * - XMN2 W=3.05 L=16 beside MN1 of W=8 L=8
     - 1.0044, 0.9997
     - 0.47%
   * - as above, W=2.29 L=12 with a cascode
     - 0.9965, 0.9939
     - 0.26%
   * - one unit of ten, MN0 and MN1 at W=2.4 L=12
     - 1.0052, 1.0053
     - 0.01%

The first two copies changed their ratio to IREP by 0.4% and 0.25% between
1 and 10 nA, being narrower and differently biased than MN1. With units of
one size the change is 0.01% at tt and 0.03% at ss_cold (1.0051 and 1.0048),
but 0.38% at ff_hot (1.0101 and 1.0063). That residue was not traced. The
ratio of MN1 to MN0 moves by 0.5% there in the other direction, so it does
not come from the nfet copy.

10.4 Supply integrator
----------------------

The ripple of both supply benches was a square that started at VDD - 25 mV,
and the transient's operating point takes a source's value at time zero. The
integrator therefore started from the DC state at the lower supply while ISUB
held the DC output at VDD, and the difference (1.24 V across the 1 TOhm leak
at ss_cold) flowed through the leak for the whole record, 0.12% of ISQ. Both
benches now start the ripple at VDD, and the charge that the leak takes is
integrated and added back. The leak is 1 GOhm, because with 1 TOhm and the
new start the operating point of the transient at ss_cold did not converge
(gmin and source stepping failed). qint now starts within 5 uV of zero at tt
and ss_cold, and the leak term is 0.02% of ISQ.

10.5 Results
------------

The figures after these changes are given in the following table, each from
one run at one corner on the schematic. The gain and mismatch figures marked
with the filter were taken while the filter still had its enlarged I0
mirrors, before it was returned to its old sizes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - sigma(G), tt, 30 samples
     - 10.6%
     - 9.71% (with the filter), 10.4% as committed, 4 outside
   * - sigma(G), ss_cold, 30 samples
     - 10.8%, 8 outside
     - 9.97%, 4 outside (with the filter)
   * - share of the output mirror, squarer, trim mirror (tt)
     - 2.2%, 1.5%, 1.1%
     - 1.68%, 0.99%, 0.75%
   * - share of the filter (tt)
     - 3.6%
     - 2.5% with the filter, old sizes kept
   * - change of g32 from 1 to 10 nA, tt, ss_cold, ff_hot
     - 0.96% at tt
     - 0.01%, 0.03%, 0.38%
   * - trim line pole at 1 nA, peaking at 10 nA, tt
     - not measured, 7.6 dB
     - 861 Hz, 7.7 dB
   * - output mirror gate line, tt
     - 0.36 pF
     - 0.71 pF
   * - supply_ripple, tt, ss_cold
     - +0.46%, +0.86%
     - +0.33%, +1.00% (with the filter)
   * - startup, tt, ss_cold, ff_hot
     - 27.3, 29.7, 25.6 ms
     - 25.3, 28.1 ms, 20.2 ms (with the filter)
   * - settling, tt, ff_hot
     - 26.1, 19.8 ms
     - 21.2, 10.5 ms
   * - power, tt
     - 0.403 uW
     - 0.405 uW

The mismatch table is ``signoff sim benches/review.toml mismatch --corner tt
-j 4``, the trim figures ``signoff sim benches/review.toml trim --corner tt``.
