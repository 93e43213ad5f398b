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

The splitter's kick detector (K) never rises during a 1 ms ramp, because S
follows VDD up (then through a latch, now through a capacitor to VDD, see
failure note 12.1), so it cannot mark the end of start-up. A new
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

10 Rectifier and VREF loops rebuilt
===================================

The rectifier and the VREF buffer were rebuilt around a small output pair.
The loop drives only a sink (XMK) and a source follower from IIN (XMS).
Their currents, the two halves of Iin by KCL, pass into matched diodes that
sit outside the loop: XDN (56 um2) takes the positive half, and its copy
folds into XDP (128 um2), which also takes the negative half, so XDP carries
abs(Iin) and its two cascoded copies feed the squarer. A pfet pair into
two-diode nfet stacks gives a flat gain of 1.7 ahead of the push and pull
cells, and a small transconductor on the pair's reference input holds the
trip point with a zero near 1.5 kHz. The VREF buffer is the same circuit
without the copies. Port lists are unchanged. Figures below are from
``signoff sim`` runs on the schematic; the block benches use
``benches/review.toml``.

10.1 Before and after
---------------------

The following table compares the first circuit with the rebuilt loops.

==========================================  ===============  ===============  ==============================================
Figure                                      First circuit    Rebuilt          Command
==========================================  ===============  ===============  ==============================================
Source share at DC, 1 / 10 nA               0.021 / 0.011%   0.019 / 0.006%   ``review.toml input_node --corner tt``
Source share, 1 nA sine / square            -0.53 / 3.55%    -2.92 / -0.15%   same
Source share, 10 nA sine / square           0.66 / 2.92%     -0.95 / 0.04%    same
Worst share difference, 1 kHz against DC    3.53%            2.94%            same
Worst share change, 1 to 10 nA at 1 kHz     1.19%            1.97%            same
Peak V(IIN) - V(VREF), 10 nA square         230 mV           176 mV           same
Half-period mean, 10 nA square              +163 / -166 mV   +57 / -57 mV     same
Worst share difference at ss_cold           4.11%            2.43%            ``input_node --corner ss_cold``
abs(Iin) excess, +-0.3 nA                   +14.1 / +10.6 pA +1.4 / +0.8 pA   ``review.toml rectifier_dc --corner tt``
abs(Iin) excess, +-1 nA                     +11.3 / +9.2 pA  +2.4 / +1.0 pA   same
abs(Iin) excess, +-10 nA                    +10.5 / +8.7 pA  +25 / +14 pA    same
Reversal, 1 nA square (worse edge)          60.5 us          126.5 us         ``review.toml rectifier_step --corner tt``
Parked charge, 1 / 10 nA square             37 / 197 fC      25 / 96 fC       same
Phase margin, tt / ss_cold / ff_hot         58.8 / 51.2 / -  50.3 / 46.8 / 48.6  ``oloid_rms.toml stability --corner C``
Supply current of both loops, zero input    39.2 nA          29.7 nA          ``input_node --corner tt``
Supply current of both loops, 10 nA sine    94.1 nA          78.1 nA          same
Converter power, tt                         0.379 uW (a)     0.353 uW         ``oloid_rms.toml power --corner tt``
rms_square_10n after trim, tt / ss_cold     -3.70 / -4.46%   -1.37 / -1.37%   ``oloid_rms.toml accuracy --corner C -j 2``
==========================================  ===============  ===============  ==============================================

Phase margins are in degrees. The first circuit's ss_cold margin, power and
accuracy figures are those of the README's sign-off run (a), its ff_hot
margin was not rerun here, and all other figures were measured here. The
accuracy command gave, after the rebuild, sine +0.46 / +0.41%, triangle
+0.89 / +0.53% and square -2.25 / -1.37% at 1 / 10 nA at tt, and sine
+1.71 / +0.59%, triangle +2.07 / +0.65% and square -1.64 / -1.37% at
ss_cold. A run at ff_hot before the last cascode change gave square_10n
-0.17%. The function row reads +0.91% at tt.

10.2 Level floor of abs(Iin)
----------------------------

The first circuit's DC bench, with the rectifier alone into two nfet diodes,
showed ABS1 above abs(Iin) by 9 to 14 pA at every point from 0.3 to 10 nA
and both signs, while the force port lost at most 1.1 pA to the source. The
floor is therefore in the rectifier, and it reads high. It is the class-AB
control's minimum current in the off output device: the floating pair holds
the off line near its quiescent level (about 5 pA) instead of letting it
fall, and both halves' copies count that current. At 1 nA this is +1.1%,
at 10 nA +0.1%, which the 1 nA trim turns into most of the 2% level error.

The rebuilt loops set the line quiescent current near 1 pA with longer
replica bias chains (25 pA and 75 pA), and the fold copy's cascode is a twin
of XMK at the same current, so its drain follows XDN at every level (a
fixed cascode left the copy 1.8% high at 1 nA and 1.8% low at 10 nA,
because XDN's drain moves with its own VGS). The excess is now 1 to 2.4 pA
at 1 nA. The 1 nA and 10 nA sine errors after trim differ by 0.05% at tt
and 1.1% at ss_cold.

10.3 Attempts on the source's share
-----------------------------------

With flat gain alone, the share cannot be equal at DC and 1 kHz for a
square. Each edge swings V(IIN) - V(VREF) from +dV to -dV, and the charge
that the source's 0.5 pF and the wiring take then arrives after the
current has reversed. The sum over a period is about 4 C dV / (I T), so
0.2% needs dV of about 1 mV at 1 nA, a loop transconductance of 1 uS and a
crossover near 250 kHz on 0.6 pF, where the lines at 1 nA have poles near
40 kHz.

==========================================================  ==========  =============  =============  ==========
Attempt                                                     DC 1 nA     1 nA sine/sq   10 nA sine/sq  Worst PM
==========================================================  ==========  =============  =============  ==========
Flat gain, lines a quarter of the output                    0.70%       oscillates     oscillates     -71 deg
Flat gain, small line devices, 0.6 nA cells                 1.84%       2.45 / 3.83%   0.82 / 1.36%   14 deg
Flat gain, final sizes                                      2.52%       3.44 / 5.92%   1.15 / 2.06%   5 deg
Integrator zero near 4 kHz                                  0.013%      -1.93 / -1.59% -0.87 / -0.71% 17 deg
Integrator zero near 1.5 kHz, final sizes                   0.019%      -2.92 / -0.15% -0.95 / 0.04%  47 deg
==========================================================  ==========  =============  =============  ==========

All rows are ``signoff sim benches/review.toml input_node --corner tt``
and ``signoff sim signoff/oloid_rms.toml stability --corner tt`` (worst
margin over the corners run at the time). The integrator removes the DC
share and most of the square's edge loss. The negative share of the 1 nA
sine is the crossover: near each zero crossing both lines sit near their
1 pA quiescent current, so the output stays near zero for about 35 us while
Iin reaches -350 pA and V(IIN) - V(VREF) falls by 12 mV. The loop then
overshoots (-875 pA against -523 pA) while the integrator unwinds, and both
output devices count the overshoot. A transient at tt that saved Iin, the
force current and both VI nodes showed it. Halving the replica bias
chains, which raises the line quiescent current, moved neither this figure
nor the reversal. Because the
squarer squares abs(Iin), the error reaches the output much reduced
(rms_sine_1n +0.46% at tt, +1.71% at ss_cold).

10.4 Stability
--------------

The margin was derived again from loop gain runs that broke the loop at
SENSE and printed the phase of X - XR, the cell follower sources, the line
nodes and SK. The limits were, in order of discovery: the line pole at
1 nA (about 40 kHz with 30 fF), the amplifier's X pole once the integrator
offsets the pair at 17 nA, the follower loop inside the push and pull
cells at 17 nA, and at ff_hot a lag doublet at VRS, the level that the
source line's diode is referred to. The fixes were small line devices
with the nfet line at about twice the output current, a 15 nA amplifier
tail, L=2 follower sinks, XMS at half the source line's density and a
1.5 pF capacitor on VRS. Bridging the cell followers with 18 fF MIM
capacitors lowered the margin to 25 deg and was removed.

10.5 Missed targets
-------------------

The following targets of the rebuild are missed.

=============================================  ==========  ==========================
Target                                         Limit       Best figure
=============================================  ==========  ==========================
Share difference, DC against 1 kHz             0.2%        2.94% (1 nA sine, tt)
Share change, 1 to 10 nA                       0.3%        1.97% at 1 kHz, 0.012% at DC
Reversal at a 1 nA square edge                 5 us        126.5 us (rising edge)
Parked charge at a 1 nA edge                   1 fC        25 fC
Amplifier flat gain                            about 3     1.7
Matched line capacitance                       0.25 pF     about 0.75 pF on the XDP line
=============================================  ==========  ==========================

The reversal is set by the integrator, which has to carry the trip point
from the sourcing to the sinking state. XDP and its two copies are sized
for sigma 1.45% (tt) and put about 0.25 pF each on their line, an estimate
scaled from 0.28 pF measured by AC on one W=72 L=2 unit at 1 nA. Smaller
units would meet the capacitance but not the matching.

11 Back end: matching and trim level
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

11.1 Sizes kept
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

11.2 Enlargements that failed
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

11.3 Trim gain against level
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

11.4 Supply integrator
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

11.5 Results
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

12 Operating point of the extracted core
========================================

The drawn core passes DRC and LVS (``signoff run signoff/core.toml``), and
the core's own DC row converges on its extraction at all three corners with
bench bias sources. The whole converter with the extracted core and the
schematic splitter does not. At tt the function bench converges at +1 nA
and fails at -1 nA, +10 nA and -10 nA (dynamic and true gmin stepping and
source stepping all fail, source stepping stalls near VDD = 0.3 V). The
schematic converges at the same four points with gmin from 1e-12 to 1e-16,
and its output moves by 0.002% from 1e-15 to 1e-16.

The following single-deck runs at tt isolated the cause. Each is the
function deck with its control section cut down to operating points at
+1, -1, +10 and -10 nA.

.. list-table::
   :header-rows: 1

   * - Change to the extracted netlist
     - Result
   * - none
     - +1 nA only
   * - parasitic capacitors removed
     - +1 nA only
   * - junction areas and perimeters removed (two dummies carried 824 and
       237 um2 of lumped rail diffusion)
     - +-1 nA, not +-10 nA
   * - dummies removed as well
     - +-1 nA, not +-10 nA
   * - parallel fingers merged back into one device of each width sum
     - all four, in any device order
   * - the schematic with every device split as the layout splits it
     - +-1 nA, not +-10 nA
   * - the same with only the filter split (two units of each W=28 and
       W=16 device for the common-centroid order)
     - fails at -10 nA
   * - options gminfactor 1.5 to 3, itl1 500, pivtol, pivrel, klu,
       rshunt 1e15 and 1e16, gmin 1e-14, abstol 1e-14
     - partial, no setting converged at all four points
   * - optran with a 200 ms transient from a 1 ms supply ramp
     - converges, but reads 0.36 nA at -1 nA: not a settled state

The extracted devices equal the schematic's after parallel merging (243
groups compared, no difference), so the layout draws the right circuit. The
circuit's operating point is fragile at gmin 1e-15: a split that moves a
unit's model parameters slightly within its width bin is enough to lose
it, and so is one mismatch draw. At ss_cold sample 15 of the gain row the
schematic itself converges at +1 nA only with gmin 1e-12 (0.902 nA), and
at -1 nA at every gmin. In that sample the rectifier's pfet replica line
VBP sits 0.135 V above VSS, so its nfet sink stack runs in triode.

One leakage-defined node was removed on the way: the VREF buffer's output
follower drained into a copy of the rectifier's matched pfet diode, which
carries no current while VREF sinks. The follower now drains to VDD. The
function figure at tt did not move (1.0158 nA at -1 nA before and after),
and the extraction still failed.

12.1 Further isolation and the splitter's latch
-----------------------------------------------

A DC sweep of the input from a converged point (1 to 10 nA, -10 to -1 nA)
converged at every step with the right outputs (1.0102 nA at 1 nA, 10.057
nA at 10 nA, tt), so the solutions exist and only Newton's path from the
zero start fails. A nodeset of every node from that sweep made the -1 nA
point converge, and leaving out any one block's nodesets (rectifier, VREF
buffer, squarer, filter or splitter) lost it again. Fixed gmin and source
ladders of 30 to 100 steps, itl1 of 500 and 2000, abstol 1e-13 with vntol
1e-5, and an operating point at gmin 1e-12 followed by one at 1e-15 did not
help. A DC sweep of VDD from zero stalled near 0.19 V.

The following single-operating-point runs of the function deck at eight
input levels (+-0.7, +-1, +-3 and +-10 nA, tt, extracted core, signoff's
``.spiceinit``) isolated the cause.

.. list-table::
   :header-rows: 1

   * - Change to the deck
     - Levels converged of 8
   * - none (extracted core, splitter schematic)
     - 1
   * - splitter replaced by ideal sources
     - 4
   * - as above, and both trip-point integrator outputs (VI) forced
     - 5
   * - splitter kept, its start-up node S and hold node D forced to VDD
     - 7 (S alone 3, D alone 4)
   * - both replica stacks of the rectifier and VREF buffer ideal
     - no better
   * - the latch's pull-up XMSL removed, a 29 pA pull-down on S
     - 8

Cause. The splitter's start-up latch (XMSL pulled S up once the inverter
output K fell) made S bistable wherever the pg copy XMSD is off, and every
path from the zero start, gmin or source stepping, had to cross the fold of
that latch. Fix: S is now a current comparator without a latch. A 29 pA
nfet (XMSK, from the reference diode) pulls S down against the pg copy, so
S rests 3 mV below VDD once the bias is up. S keeps its 0.5 pF MOS
capacitor to VSS, so the kick now runs during the supply ramp until the pg
copy has charged S. A 0.5 pF MIM capacitor from S to VDD, which kept the
kick off during the ramp as the latch had, made the ff_hot start-up record
crawl again (7 us of simulated time in a minute, hand run with signoff's
``.spiceinit``), while the MOS capacitor to VSS and a MIM to VSS both ran
at normal speed.

With the fix the converter's operating point converges from scratch on the
extraction at +-1 nA at all three corners and at +-10 nA except -10 nA at
tt. The function row on the extraction reads +2.11% at tt and +2.47% at
ss_cold (``signoff sim signoff/oloid_rms.toml function --corner
tt,ss_cold``, extracted) and +0.46% at ff_hot, the schematic +0.89% at tt.
Start-up stays met on the schematic at 26.2 ms (tt), 28.5 ms (ss_cold)
and 23.5 ms (ff_hot) (``signoff sim signoff/oloid_rms.toml startup
--schematic``). The bias bench (``signoff sim benches/review.toml bias``)
releases HOLD at 1173, 1414 and 994 us at tt, ss_cold and ff_hot, 531 and
651 us after the bias outputs settle within 1% at tt and ss_cold but 111 us
before it at ff_hot, where the outputs settle at 1105 us. The converter's
start-up at ff_hot is still met, so this margin is noted, not mended.

12.2 Samples without an operating point on the extraction
---------------------------------------------------------

In the clean-clone run of the extracted core, 14 of the 90 gain samples
have no figure (tt samples 13, 20, 21, 26 and 30, ss_cold samples 3, 8, 18,
21, 23, 24, 25, 26 and 30). Their logs show that the first operating point,
at +1 nA from the zero start, fails in every one of them (dynamic and true
gmin stepping and source stepping). The second, at -1 nA, converges in six
of them (tt 13 by source stepping, ss_cold 18, 23, 24 and 30 by dynamic
gmin stepping, ss_cold 25 by true gmin stepping) and fails in the other
eight. The accuracy command's drift trims stop in the same way at seed 8
of the tt header and seed 3 of the ss_cold header. No isolating run of
these samples has been made yet, so the cause is not known; the suspects of
12.1 (the splitter's cascoded outputs with the trip-point integrators) and
the collapsed floating control of note 14.4 remain.

12.3 Operating points started from the nominal part
---------------------------------------------------

Isolating runs on the extracted core at tt (hand decks of the accuracy
command's trim deck with the signoff header, code 32) showed that the
failing draws are not far from a solution. With the node voltages of the
nominal part's operating point as ``.nodeset`` lines, seed 8 of the tt
header converges at +1 and -1 nA in 0.45 s each without gmin stepping
(1.01618 nA at +1 nA), while the same operating point from the zero start
takes 33 s of gmin stepping. Seed 3 of the ss_cold header, trimmed at 27 C
and 1.8 V, converges at codes 30, 32 and 34 from the nominal starts of the
trim conditions, and at 0 C and 1.62 V from the nominal starts of the
corner, but not from those of the trim conditions (gmin and source
stepping fail). A start taken at +1 nA does not serve -1 nA either: the
rectifier and the VREF buffer trade roles with the polarity, and their
inner nodes move by up to 0.6 V, so that operating point falls back to 17 s
of gmin stepping. Leaving those nodes free and fixing the rest made both
polarities slower (20 s each).

So the cause of the missing figures is the zero start under gmin 1e-15,
not the circuit: every failing draw has a solution next to the nominal
one. The fix keeps the circuit and changes how the benches start. The
accuracy command and the gain bench (now a command, one run a sample) first
solve the nominal part from scratch at code 32, once a polarity and once a
condition (trim conditions and the corner), and write its node voltages.
Every later operating point runs in a deck of one polarity and one
condition that starts from the matching nominal voltages. Runs of one
header still solve one draw: the drift trims measure the chosen code again
at the trim conditions and check it against the search to 1e-4.

With the fix the accuracy command gives every figure at tt and ss_cold for
the first time on the extraction (``signoff sim signoff/oloid_rms.toml
accuracy --corner tt`` and ``--corner ss_cold``): the six after-trim rows
read +2.14, +3.00, +2.22, +2.66, +1.32 and +2.59% at tt and +2.64, +2.23,
+2.80, +1.75, +0.91 and +2.26% at ss_cold (sine, triangle and square at
1 and 10 nA, drift excess 0 at tt and 0.289% at ss_cold). The command took
4.8 minutes (16 CPU minutes) at tt with the machine otherwise loaded by
one more bench. The gain bench gives all 30 ss_cold samples (``signoff sim
signoff/oloid_rms.toml gain --corner ss_cold --samples 30``), from -8.00%
to +15.38%, sample 15 above the limit; it takes 42 CPU seconds a sample,
most of it the nominal part's two operating points from scratch.

13 Integration of the rebuilt blocks
====================================

13.1 Function row after the squarer's IFB pair grew
---------------------------------------------------

With the squarer's IFB pair enlarged to W=40 L=5.6 for matching, the
function row read +3.03% at tt, +3.42% at ss_cold and +3.40% at ff_hot
(``signoff run signoff/oloid_rms.toml`` on main before the change back,
schematic), against +0.90% with the pair at W=14 L=2 (``signoff sim
signoff/oloid_rms.toml function --corner tt --schematic``). The pair's source
is the servoed node S1, whose pole the larger device slows, so the squarer
lags the rectified sine while the DC points stay right. Fix: the pair went
back to W=14 L=2. The squarer's share of sigma(G) returns to about 1.5%.

13.2 Untrimmed gain
-------------------

Three changes were made against the gain row (limit +-15% on every one of
30 samples at each corner), each recorded with its figure.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Before
     - After
     - Run
   * - back end enlarged for matching (failure note 11.1), filter kept
     - sigma 10.6% at tt, 6 outside
     - sigma 10.4% at tt, 4 outside
     - ``signoff sim signoff/oloid_rms.toml gain --corner tt --samples 30
       --schematic``
   * - rectifier and VREF rebuilt with 56 and 128 um2 matched diodes
       (failure note 10), merged with the back end
     - as above
     - ss_cold: 29 samples from -11.0% to +12.8%, sample 15 without an
       operating point
     - ``signoff sim signoff/oloid_rms.toml gain --corner ss_cold --samples
       30 --schematic``
   * - squarer IFB pair back to W=14 L=2 (13.1)
     - as above
     - 89 of 90 samples from -10.9% to +12.3% over the three corners,
       one without an operating point
     - first clean-clone ``.ci/run`` of this revision

The spread is now inside the limit. The row stays open because one
sample's operating point does not converge at gmin 1e-15, which failure
note 12 analyses.

13.3 Pin current ringing in the settle and start-up records
-----------------------------------------------------------

The first clean-clone run of this revision read settling 60 ms (never
settled) at tt and 33.9 ms with a peak of 57 times the final output at
ff_hot. The saved output at tt alternates between 0.874 and 1.126 of the
reference at every 20 us step to the end of the record, while its mean stays
at 1.0. The same deck with Gear integration (``.option method=gear``,
single ngspice run of the deck from that run folder) settles at 19.3 ms with
no alternation, so the alternation is trapezoidal ringing on the stiff trim
follower line, not an oscillation of the circuit. Fix: the settle and
start-up decks integrate with Gear. Settling then reads 18.3 ms at tt and
21.4 ms at ff_hot (``signoff sim signoff/oloid_rms.toml settle --corner
tt,ff_hot``).

13.4 Start-up record at ff_hot does not finish
----------------------------------------------

In the first clean-clone run the start-up deck at ff_hot had not finished
after the bench's 30 minutes, while tt and ss_cold settled in 26.0 and
28.4 ms of simulated time. A run of the same deck with Gear integration
(``signoff sim signoff/oloid_rms.toml startup --corner ff_hot``) also ran
for more than 30 minutes without finishing. The earlier back-end runs gave
20.2 to 25.6 ms at ff_hot, before the squarer's IFB pair went back to
W=14 L=2 and before the VREF follower drained to VDD.

Cause. The bench's 5 nA reference source delivered its full current from
time 0, while the supply started at 0 V. It lifted the bias input above the
dead rail, and under ngspice's ``ngbehavior=hsa`` (which signoff sets for
the kit) the transient then took steps of about 3 ns: a hand run of the
ff_hot deck with signoff's ``.spiceinit`` reached only 7.8 us of simulated
time in 3 minutes. The same deck with the reference source ramped with the
supply (``pwl(0 0 1m 5n)``) and nothing else changed ran its first 2 ms in
under 40 seconds. Ramping the output load's 0.6 V with the supply instead
did not help. The trim follower was not the cause.

Fix. The start-up deck ramps the reference current with the supply, as the
MCU's reference comes up with it. Start-up then reads 24.3 ms at ff_hot,
26.2 ms at tt and 28.5 ms at ss_cold, each record finishing in about a
minute (``signoff sim signoff/oloid_rms.toml startup --corner ff_hot``,
``--corner tt`` and ``--corner ss_cold``, schematic).

14 Wiring capacitance of the drawn core
=======================================

14.1 Loops on the extraction
----------------------------

The first drawn core ran every net that leaves a row as a met2 track to a
riser column at the core's right edge. The rectifier's loop nodes carried
450 to 850 um of met2 each, and the extraction gave 127 fF on X, 127 fF on
XR, 177 fF on VGN, 164 fF on VGP and 143 fF on DA, against a few fF of
device capacitance at these nodes. With that extraction the stability bench
read phase margins from -38 deg to +31 deg at ff_hot, and the ripple bench
(1 nA-RMS sine) read a mean output of 1.314 nA at tt and 1.752 nA at ff_hot
against 1.018 nA without the wiring (``signoff sim signoff/oloid_rms.toml
ripple --corner tt,ss_cold,ff_hot`` with the core's layout key, as the
configuration now stands).

The cause was isolated by scaling every extracted wiring capacitor of the
same tt ripple deck, run by hand with signoff's ``.spiceinit``.

.. list-table::
   :header-rows: 1

   * - Wiring capacitance
     - Mean output at 1 nA-RMS
     - Ripple, peak to peak
   * - none
     - 1.0181 nA
     - 0.36%
   * - 0.2 of extracted
     - 1.0254 nA
     - 0.29%
   * - 0.5 of extracted
     - 1.1586 nA
     - 1.32%
   * - as extracted
     - 1.3144 nA
     - 6.11%

Fix. Nets that stay inside the core now rise on met3 beside their own pins
instead of at the right edge, and the rectifier and VREF buffer place their
loop devices first, so that both the nfet and the pfet row start with them.
The loop nodes then carry 28 fF (X), 31 fF (XR), 59 fF (VGN), 32 fF (VGP)
and 28 fF (DA). The core shrank to 327.2 x 656.7 um and still passes
``signoff run signoff/core.toml``. The ripple bench on the new extraction
reads 1.0206 nA with 0.36% ripple at ff_hot.

14.2 Settling record without a zero-input operating point
---------------------------------------------------------

The settle deck started its transient from the operating point at zero
input, which does not converge on the schematic at ss_cold (dynamic and
true gmin stepping and source stepping fail at gmin 1e-15). The deck now
starts at 1 nA, drops the input to zero for 50 ms (4.5 filter time
constants, so the output falls to about 1% and the filter's squared state
to 1e-4 of its final value) and steps to 1 nA at 50 ms. The state
before the step is then one the circuit reaches by itself, though not yet
that of a long quiet input. Settling reads 23.4 ms
at tt, 24.7 ms at ss_cold and 20.2 ms at ff_hot (``signoff sim
signoff/oloid_rms.toml settle --corner tt``, ``ss_cold`` and ``ff_hot``,
schematic), against 18.3 ms at tt from the zero-input operating point. At
50 ms the output has fallen to 3.0% (tt), 3.5% (ss_cold) and 4.1%
(ff_hot) of its final value. From there the rise takes about two filter
time constants, as the filter's squared state predicts, while from the
zero-input operating point at tt the squarer's large first currents (IFB
near 1.6 pA) made the rise faster on that schematic.

14.3 Phase margin on the extraction
-----------------------------------

With the shorter routes the stability bench on the extraction reads, at
ff_hot, 51.6, 49.0, 28.3 and 18.6 deg for the rectifier loop at +1, +3,
+10 and +17.3 nA and -1.0, -0.6, 16.1 and 52.7 deg at the negative
levels, against 53.2 to 82.6 and 48.6 to 55.0 deg on the schematic
(``signoff sim signoff/oloid_rms.toml stability --corner ff_hot``, on the
extraction and with ``--schematic``). The tt run lost its operating point at one
level (failure note 12). The ripple bench's mean output stays right
(1.0206 nA at ff_hot), so the loop does not oscillate at a 1 nA sine, but
the margin row is missed on the extraction.

Isolation. The same deck, cut to the rectifier loop at -1 and -10 nA and
run by hand with one group of extracted wiring capacitors removed at a
time, gives the following margins.

.. list-table::
   :header-rows: 1

   * - Wiring removed
     - -1 nA
     - -10 nA
   * - none (as extracted)
     - -1.0 deg at 28.9 kHz
     - 16.1 deg at 58.5 kHz
   * - X, XR and the load stack midpoints
     - 10.7 deg
     - 10.7 deg
   * - VGN and VGP
     - 14.7 deg
     - 21.1 deg
   * - push and pull cells (DA, DC, SA, SC, PA, T)
     - 14.8 deg
     - 28.9 deg
   * - output side (GS, DPL, SK, NF, VRS, SKR, DPS)
     - 12.3 deg
     - 27.8 deg
   * - trip-point integrator (VI, YI, TI, VR)
     - -2.5 deg
     - 15.5 deg
   * - all of the core's wiring
     - 52.4 deg at 62.3 kHz
     - 48.4 deg at 146.9 kHz

No single node holds the loss. Every loop node runs at 0.6 to 17 nA, so 30
to 60 fF puts a pole between 50 and 300 kHz, next to the schematic's
crossover of 50 to 170 kHz. The margin needs either about a third of the
present wiring on every loop node or a crossover about three times lower.
A lower crossover raises the source's share and the reversal time, which
already miss, and faster push and pull cells cost current that the power
row cannot give at ff_hot (0.447 uW of 0.45 uW allowed with the 10%
reserve). Not fixed in this revision; the stability row stands in the pending
list with its extracted figure.

14.4 Attempts on the extracted phase margin
-------------------------------------------

A finer isolation (the stability deck cut to the rectifier loop at ff_hot,
wiring removed from one node at a time, AC at 40 points a decade, hand runs
with signoff's ``.spiceinit``) gives the following margins.

.. list-table::
   :header-rows: 1

   * - Wiring removed from
     - -1 nA
     - -10 nA
   * - none
     - -1.0 deg at 28.9 kHz
     - 15.8 deg at 58.6 kHz
   * - VGP
     - 14.6 deg
     - 21.4 deg
   * - GS
     - 13.7 deg
     - 27.1 deg
   * - DC
     - 12.8 deg
     - 30.8 deg
   * - XR
     - 6.9 deg
     - 6.5 deg
   * - X
     - 3.5 deg
     - 21.5 deg
   * - any other loop node, one at a time
     - -2.5 to -0.3 deg
     - 14.1 to 17.8 deg

The operating points of the extraction name two causes. The follower loop
of the pull cell (node DC) runs at the 0.6 nA follower current, so with 29
fF of wiring its bandwidth is about 70 kHz, while XC1 carries 6.1 nA at -10
nA. The source line (XPD, XPO, XSD) carries only 0.82 nA at -1 nA and 3.4
nA at -10 nA, 0.8 and 0.34 of the output, because VRS rises with the line
current. At ff_hot and negative levels XS2 also sinks 0.47 nA instead of 2.5
nA, so the floating control has collapsed there.

Three attempts were made on the branch stab. In attempts 1 and 2 the
devices were edited in the extracted netlist, so the wiring stayed as
drawn. Attempt 3 is attempt 2 drawn and extracted (``signoff sim
signoff/oloid_rms.toml stability --corner ff_hot`` and ``--corner tt``).

.. list-table::
   :header-rows: 1

   * - Attempt
     - ff_hot, -1 / -10 nA
     - tt, +1 / +10 nA
   * - before
     - -1.0 / 15.8 deg
     - 27.0 / 9.5 deg
   * - 1: push and pull cells at 2.4 nA in four units (XQA, XQC and the
       followers XA2, XC2), XA1 and XC1 idle at 0.6 nA as before
     - 7.5 / 27.2 deg
     - 27.5 deg / no operating point
   * - 2: as 1, and the output pair XMK, XMS with XNFC at L=8 instead of
       4, so the lines carry more than the output
     - 28.9 / 38.3 deg
     - 39.2 deg / no operating point
   * - 3: attempt 2 drawn (centroid sets for the new units) and extracted
     - 20.3 / 48.3 deg, least 20.3 deg (rectifier -1 nA)
     - 36.4 deg / no operating point

Attempt 3 does worse than attempt 2 because the new units lengthen the
loop nodes' wiring: X from 28 to 54 fF, XR 31 to 56 fF, DA 28 to 68 fF, DC
29 to 62 fF, GS 50 to 67 fF and VGN 59 to 80 fF. It also lowers the
crossover by 10 to 30% at every level, the function row reads +2.70% at tt
against +2.11%, and the power deck at tt and the stability deck at +-10 and
+-17.3 nA at tt lose their operating points. It is not merged, and the
branch is kept. A placement that keeps the cell units beside their
followers (a plain row instead of the centroid order brought DA only to 52
fF) and a floating control that does not collapse at ff_hot are the next
steps. The stability row stays pending with its extracted figure of
-1.0 deg.

15 Triangle rows after trim at ff_hot
=====================================

After trim, the triangle rows read +3.48% (1 nA) and +3.44% (10 nA) at
ff_hot on the schematic, each with 1.02% of trimmed mismatch drift, against
+2.67% and +2.96% for the sine. The filter alone, driven with a
triangle-squared ISQ at the RMS level, reads 2.05% (1 nA) and 1.38% (10 nA)
above its DC error at tt and 2.42% and 2.53% at ff_hot (filter bench with a
triangle-squared ISQ, ``signoff sim benches/crossings.toml lpf``).

Cause. Two terms make the filter read high whenever ISQ/IOUT swings away
from 1. The gain of the C-D pair moves with its gate voltage, because its
halves sit on sources about 100 mV apart (S1 and S2), so their slope
factors differ: at 10 nA the divider error is -2.8% at ISQ/IOUT = 0.3,
+0.3% at 1 and +4.5% at 3, at tt and at ff_hot, and lifting the loop drains
clear of the sources did not change it. Second, XS2 carries IOUT + ISQ, so
S2 moves with ISQ at the signal rate, and the charge that the A-B gates
need to follow it comes out of IOUT, which biases the mean of IY. The DC
ratio sweep accounts for only +0.3 to +0.5% of the waveform error at 1 nA,
and the dynamic term for the remaining +1 to +1.9%.

The attempts were made on the branch lpf-ffhot and measured with ``signoff
sim signoff/oloid_rms.toml accuracy --corner ff_hot --schematic`` (after
trim, drift included) and the filter bench. In attempts 1 and 2 the input
and FB diodes are halved into two units each, the loop is fed eight I0
units so that S1 - S2 stays within 45 mV over 1 to 10 nA, and XS2 carries a
standing current.

.. list-table::
   :header-rows: 1

   * - Figure at ff_hot
     - Before
     - 1: 5 nA standing in S2
     - 2: 10 nA standing in S2
   * - rms_triangle_1n
     - +3.48%
     - +1.69%
     - +1.46%
   * - rms_triangle_10n
     - +3.44%
     - +2.40%
     - +2.39%
   * - rms_sine_1n, rms_sine_10n
     - +2.67%, +2.96%
     - +1.59%, +2.23%
     - +1.49%, +2.23%
   * - rms_square_1n, rms_square_10n
     - -1.62%, +1.31%
     - -1.97%, +1.44%
     - -1.98%, +1.43%
   * - drift_excess_pct
     - 1.02
     - 1.17
     - 1.17
   * - power (uW, schematic)
     - 0.4251
     - 0.4226
     - 0.4315
   * - settling at ff_hot
     - 21.4 ms
     - 38.0 ms
     - 33.0 ms, overshoot 8.6 times the final output

A third attempt fed ISQ and I0 to the opposite sides of the loop so that S2
stays quiet. The S1 servo oscillated, and with compensation capacitors the
filter alone read -1 to -1.6% on the triangle. A second servo on S2 gave
results that depended strongly on its compensation. Smaller or shorter loop
devices moved the 10 nA DC level by up to -5.6%.

Attempt 2 closes both triangle rows on the schematic but is not taken into
this revision. In a 12-seed DC run of the filter alone its gain spread rose
from 6.7% to about 8.9% sigma, while the untrimmed gain row on the
extraction already reaches +14.97% of its +-15% at ff_hot (``signoff sim
signoff/oloid_rms.toml gain --corner ff_hot --samples 30``, before this change).
Its 10 nA standing current puts the extracted power at about 0.453 uW
against the 0.45 uW that keeps a 10% reserve, and settling at ff_hot keeps
only 7 ms of margin with an overshoot that is not isolated. The gain row
and the layout (the new units and XPS/XQS would need their own matched
placement in layout/core.py) were not run with it. The triangle rows stay
listed with their figures.

16 Level error at 10 nA on the extraction
=========================================

After trim, the 10 nA rows read +10.2% (sine), +9.6% (triangle) and
+10.3% (square) at ff_hot on the extraction, while the 1 nA rows read +0.6
to +1.4% (``signoff sim signoff/oloid_rms.toml accuracy --corner ff_hot``).
The DC transfer is right at that corner: the same deck cut to operating
points gives 10.011 and 9.997 nA at +10 and -10 nA and 1.0085 and 1.0069
nA at +1 and -1 nA (code 31, hand run with the run folder's
``.spiceinit``). So the error is dynamic.

A 4 ms transient of the 10 nA-RMS sine deck with V(IIN) - V(VREF), X - XR,
VGN and VGP saved shows the cause. At ff_hot the rectifier loop oscillates
at about 45 kHz through the whole positive half-period and into the
negative one, with X - XR swinging 0.25 V and V(IIN) - V(VREF) 100 mV, and
the oscillation is rectified into the output (10.47 nA mean over the 2 to 4
ms window). At tt the same loop rings after each crossing into the positive
half and decays within about 0.4 ms as the level falls (124 extrema of
X - XR in 2 ms, against 172 at ff_hot), which accounts for the tt 10 nA
rows reading 0.5 to 0.9% above the 1 nA rows. This is the phase margin of
failure note 14.3 at the high positive levels (28.4 deg at +10 nA and 18.6
deg at +17.3 nA at ff_hot), so the 10 nA rows wait on the stability fix.

17 Run time of the sign-off run
===============================

The clean-clone ``.ci/run`` of the previous revision took 2492 s on this
machine, 41.5 minutes against the 30 minutes aimed at. Most of it was the
accuracy command on the extraction: each of its operating points needs
dynamic gmin stepping (about 6 s each), and each of its 30 ms transients
took 3 to 6 minutes under the load of the whole run.

Two changes were made. The drift trims no longer measure all three
candidate codes at the corner: the search runs at 27 C and 1.8 V, and one
more run measures the chosen code at the trim conditions and at the corner,
so that both gains come from one draw (the command checks that this run
reads the search's outputs for that code to 1e-4). The nominal part's trim
is shared with the waveforms, and the ten mismatch samples run while it is
trimmed. A drift sample takes 10 operating points instead of 14. At
ff_hot the figures did not move (trim code 31, drift excess 0.4038% against
0.4031%) and the command took 7.2 minutes alone (``signoff sim
signoff/oloid_rms.toml accuracy --corner ff_hot``).

The KLU solver halved the time of a waveform transient (a 6 ms cut of the
1 nA sine deck at tt: 29 s against 15 s, same output to 1e-5) and kept the
function figure (+2.1096% at tt) and the ff_hot stability figure (-0.975
deg). Set for every bench, it cost operating points in the whole run
(``signoff run signoff/oloid_rms.toml``): the supply row at tt and ss_cold
and the power row at tt lost theirs, and 19 gain samples had none against
14. KLU is therefore used only in the accuracy command's waveform
transients, whose operating points at tt and ss_cold all converge with it
(the 14 decks of the earlier clean-clone run cut to their operating point).

With both changes the clean-clone ``.ci/run`` took 2432 s (40.5 minutes)
against 2492 s. The accuracy command finished after 25 to 27 minutes at
the three corners, and the stability, supply and power benches started only
after it, so the wall time is still set by the accuracy command's
operating points and waveforms on the extraction. The run time stays over
the 30 minutes aimed at.

With the operating points started from the nominal part (failure note
12.3) and the stability bench walking up its levels, the clean-clone
``.ci/run`` of revision 0d92f6b took 1852 s (30.9 minutes), with the model
bench and its fault added. The spec stage took 1514 s and the three faults
289 s. The accuracy command now finishes in 10.5 to 12.5 minutes a corner
under the load of the whole run, and the largest share of the CPU time is
the gain bench (90 samples, each solving the nominal part twice from
scratch, about 79 CPU minutes), followed by the supply bench (about 26
CPU minutes). Two cuts followed. A deck without a start now goes straight
to gmin stepping (``.options noopiter``), which saved 15% of such an
operating point at ss_cold (21.5 s against 25.2 s, same output), and the
function deck uses KLU, whose operating points converge there at all
three corners (``signoff sim signoff/oloid_rms.toml function --corner
tt,ss_cold,ff_hot``: +2.1096%, +2.4653% and +0.4443% against +2.11%,
+2.4657% and +0.5073% with the default solver; the bypassed_signal_line
fault still reads -4.24% at tt). The run time of the revision with both
cuts is given in the README.

18 Model rows
=============

The model bench (``signoff sim signoff/oloid_rms.toml model --corner tt``,
then ``--corner ss_cold,ff_hot``) first solved its block points from
scratch, and at tt the -1 nA and 0.5 nA points found no operating point at
any of the bench's current nudges. Started from the closed converter's
nominal operating point of the same polarity, whose inner node names the
split converter shares, every point up to 4 nA converges in a few
iterations. The 10 nA points still failed from the 1 nA start, and the
point with the filter at 10 nA failed from the point with the filter at
1 nA. They now climb in a chain (1, 2, 4 and 10 nA input, then the filter
through 2.2 and 4.7 nA to 10 nA), each point started from the one before.
The bench then gives every figure at the three corners in about 1.5
minutes a corner.

The crest-factor 4 row misses at tt (-3.62%) and ss_cold (-5.24%) and is
met at ff_hot (-0.33%). Crest factors 1 to 3 and the agreement are met at
every corner (cf3 -2.46% at ss_cold, agreement +1.74% at ff_hot). An
isolating run on the model alone, with the tt bench's parameter file and
one parameter changed at a time, gives the following crest-factor errors.

.. list-table::
   :header-rows: 1

   * - Change
     - cf3
     - cf4
     - cf10
   * - none (as fitted at tt)
     - -1.18%
     - -3.62%
     - -22.44%
   * - squarer error table set to zero
     - -0.74%
     - -2.81%
     - -20.03%
   * - filter time constant doubled
     - -1.15%
     - -3.57%
     - -22.26%
   * - class-AB quiescent current iq divided by 10
     - -2.54%
     - -7.16%
     - -41.26%
   * - pair slope v_slope halved
     - -0.70%
     - -1.99%
     - -11.54%

So the miss comes mostly from the rectifier's input-node law at the pulse
edges (the same dead band that the reversal figure of the design review
shows on the transistors), with the squarer's compression at ratios of 4
and above adding about 0.8%. The filter's ripple plays no part. No attempt
on the circuit has been made for this row yet, so it stays pending with
its figures.

The first model fault tried, the filter's bias output drawn with the four
units of the squarer's output instead of two, halved tau (12.0 to 6.0 ms
at tt) but moved cf4 only from -3.62 to -3.77% and met every other model
row, which agrees with the table above. The planted fault is therefore a
squarer slip: the C-D pair drawn at half the A-B width instead of twice.
With the pair at the A-B width cf3 read -3.07% at ss_cold, too close to the
limit to serve; at half the width it reads -3.85% at ss_cold (tt and
ff_hot met), and cf4 -7.17% (``signoff sim signoff/oloid_rms.toml model``
on a patched copy).


19 Rebuilt conveyors
====================

Both conveyors were rebuilt as two-node loops (architecture section 5.3):
an inverter amplifier with both gates on the conveyor node, a follower
into the matched pfet diode, and for the sink a common-gate device XQ on
the amplifier output Y whose current is mirrored into an nfet line that
drives the sink on the matched nfet diode. A diode-connected replica of
the follower from Y to VREF makes Y's conductance rise with the current.
The designs below were run with the stability bench on the schematic, each
variant of the cells through a scratch copy of the sign-off configuration
(``signoff sim`` of its ``stability`` bench, ``--corner tt`` unless
another corner is named). The least margin is over the levels +-1 to
+-17.3 nA and both loops.

19.1 Sink drive
---------------

A single inverter cannot drive an nfet common-source sink, because the
sink needs its gate to rise when the node rises, which is the inverter's
opposite sign. A floating complementary pair between two gate lines
(Monticelli) failed the headroom table at ss_cold. The common-gate device
XQ on Y gives the missing inversion with one low-impedance node (its
drain, a pfet diode). The inverters' upper rail VH was first fed by a
fixed current. Its voltage then moved with the inverters' current over the
input range, so VH is now servoed by a replica inverter (rails cell).

19.2 Phase margin on the schematic
----------------------------------

The first working cut had 21.7 deg at +1 nA. Its sink path gain k_s (XQ's
current over the sink current) was about 0.9, so Y's conductance was set
by the follower replica alone and the output pole sat near the crossover
at about 90 kHz. Shrinking the mirror devices did not move it (16 to
17 deg), which ruled out the mirror node. The margin follows k_s.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Least margin
     - V(IIN) - V(VREF) at +10 nA (tt)
   * - 1
     - XQ mirrored 1:2 into the line (k_s about 1.8)
     - 60 deg at +1 nA, but 23 to 32 deg at -17.3 nA on the follower side
     - not taken
   * - 2
     - VREF buffer replica k lowered, rectifier replica k raised to 1.5,
       line drawn as four sink units on a full copy of XDN (s12)
     - 61 deg over every level and corner
     - 64 mV
   * - 3
     - inverters doubled (s13)
     - 49 deg at ff_hot
     - 37 mV
   * - 4
     - k_s = 3 by a 3:2 mirror of unit pfets (s17, taken)
     - 68.75 deg at tt, 68.8 deg at ss_cold, 62.7 deg at ff_hot
     - 47.6 mV

In attempt 1 the pfet mirror was drawn as a W = 4 um diode against a
W = 2 um copy, and the copy carried more than half of the diode's current.
The kit's narrow-width effect makes a ratio of unequal widths wrong by
tens of percent at these currents, so every ratio in both conveyors is now
a count of equal units. Attempt 2 made k independent of the corner, but
the input node missed its 50 mV at 10 nA. Attempt 4 holds both.

With the taken design, V(IIN) - V(VREF) reads +5.6 and -5.9 mV at +-1 nA,
+15.7 and -13.8 mV at +-3 nA and +47.6 and -31.7 mV at +-10 nA at tt. At
+10 nA it reads 44.2 mV at ss_cold and 46.5 mV at ff_hot. The class-AB
quiescent current is 13 to 17 pA over the corners, and the power row
reads 0.4296 uW at tt on the schematic.

19.3 The 10 nA rows at ff_hot
-----------------------------

On the schematic the 10 nA rows now read +1.99% (sine), +2.49% (triangle)
and -0.82% (square) at ff_hot after trim, drift included, against +10.2 to
+10.7% with the earlier loops on the extraction (``signoff sim`` of the
accuracy bench at ff_hot on a scratch configuration with the core's
schematic). The 1 nA rows read -1.36%, -0.76% and -1.46%. The 300 pA
stretch row reads -8.99% there, against -7.47% for the earlier design
extracted.

20 Crest-factor rows with the conveyor model
============================================

20.1 Model of the conveyor
--------------------------

The rebuilt conveyors have no trip integrator, and the model's input law
(a class-AB pair behind an integrator) no longer fitted them: the model
bench on the schematic gave c_in = 15.7 pF and iq = 1.34 nA, and the model
read +7.5% at crest factor 1 and -36.8% at crest factor 4, with the
agreement at +10.9% (``signoff sim`` of the model bench at tt on a scratch
configuration with the core's schematic). The model now holds IIN within
r_conv times the conveyor current of VREF, and gives each polarity's
matched diode a node whose capacitance sets the time constant t_copy at
1 nA. r_conv and c_in come from the input admittance at 1 kHz, and t_copy
from the phase of the squarer's current against V(IIN) - V(VREF) at the
same point. With it the schematic reads r_conv 5.07 MOhm, t_copy 47.2 us,
agreement -1.44% and crest factor 1 +0.85% at tt. On the redrawn
extraction the same model read an agreement of -2.22% at tt and -2.04% at
ss_cold, over the 2% limit, because the lag fitted at +1 nA (two diode
nodes in series, SK and DPL) was also given to the negative half, which
has only DPL. Each polarity's lag is now fitted at its own point (t_copy
54.7 us at +1 nA and 43.2 us at -1 nA at tt), and the agreement reads
-1.49% at tt and -1.34% at ss_cold (``signoff sim signoff/oloid_rms.toml
model --corner tt,ss_cold``).

20.2 Cause
----------

The model then reads -18.6%, -37.4% and -55.8% at crest factors 2, 3 and
4 (tt, schematic), and with both lags fitted on the extracted core -19.1%,
-38.1% and -56.1% at tt and -17.4%, -34.8% and -52.3% at ss_cold. The transistors agree in kind. The converter's own deck driven
with the pulse trains (a 40 ms transient at tt, code 32, mean over 30 to
40 ms) reads -9.4% at crest factor 2 and -41.1% at crest factor 4.

A 6 ms run of the crest-factor-4 deck with the current of XPA1C (one abs
copy) and of the squarer's output cascode saved shows the mechanism. Each
4 nA pulse lasts 62.5 us. The conveyor follows within a few us (V(IIN) -
V(VREF) settles at 20 mV), but the abs copy stays at its 40 pA rest for
30 us after a positive onset and 17 us after a negative one, and reaches
90% of 4 nA only near the end of the pulse. A positive pulse must first
charge the sink's diode node SK and then the abs diode node DPL, each from
its rest current, which takes C n UT ln(I / I_rest) / I, about 15 to 30 us
with the 56 and 128 um2 diodes. The squarer's output follows another 20 to
25 us later. After the pulse both nodes give their charge back as a tail
of about 1 / (1 + t / tau), so no charge is lost, but the pulse reaches
the squarer smeared over two to three times its width and its mean square
falls. Which part of the tail belongs to the squarer's own nodes was not
isolated.

20.3 Attempts
-------------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - cf2, cf3, cf4 (model, tt, schematic)
   * - 1
     - conveyors rebuilt without the trip integrator (the taken design)
     - -18.6%, -37.4%, -55.8% (transistors: -9.4% and -41.1% at cf2 and
       cf4)
   * - 2
     - matched diodes at a quarter of the area (XDN, XNF, XDNR W = 14 um
       L = 1 um, XDP, XPA1, XPA2 W = 32 um L = 1 um)
     - -9.3%, -18.0%, -28.1%, t_copy 22.6 us, agreement -0.10%
   * - 3
     - ideal 1 nA standing current into SK, with 1 nA taken from each abs
       line (transistors only, crest factor 4)
     - -55.5% (transistors)

Attempt 2 halves the lag but leaves every row above 9%, and it doubles the
copies' sigma(VT), while the untrimmed gain row is met with only 2% to
spare (+13.04% at ff_hot on the extraction). It was not taken. Attempt 3
was meant to show the benefit of a diode that never goes cold, but the
sink's twin XNFC has its gate on the sink line, so the standing current
reached DPL only during positive pulses, and the subtraction took current
from the abs lines in the negative ones. It shows nothing about the warm
diode itself.

20.4 Analysis
-------------

A pulse of width T = P / (2 CF^2) at amplitude CF x 1 nA must not spend
more than about 1% of T charging the abs path, so that the RMS stays
within 3%. At crest factor 4 that is under 1 us, which asks for a few
tens of fF on each diode node, against the 0.3 to 1 pF that the matched
copies need for the untrimmed gain spread. A diode kept warm by a
standing current that is subtracted after the copies would shorten the
charge to C n UT ln((I_b + I) / I_b) / I, but the subtraction's mismatch
adds an offset to abs(Iin) of I_b times the sources' sigma, which at 1 nA
costs about as much as it saves. The squarer's input diodes have the same
problem. The rows model_cf2, model_cf3 and model_cf4 stay listed with
their figures, and so does the squarer_pair_width fault, which was caught
by model_cf3.

21 Filter hold release
======================

The splitter released HOLD 111 us before its outputs settled within 1% at
ff_hot, and at ff, 1.62 V and 70 C the bias bench showed no release at all.
Both runs were repeated with V(D) saved (the bias bench on copies of the
cells). At ff_hot the start-up detector kicks a second time at the end of
the supply ramp, because S charges too slowly to follow VDD, and IBRECT
settles only at 1104 us. The first kick had already charged D, which
crossed the inverter threshold at 993 us, during the second kick. At ff
and 1.62 V the first kick charged D to 0.22 V while VDD was only 0.74 V,
above that corner's inverter threshold, so HOLD never rose and the clamp
was never applied. A threshold at half the supply in the bench still shows
no crossing there, so the fixed 0.9 V was not the fault.

A pfet XMHS with its gate on K now opens D's charge path only after the
kick, so the 1.1 ms delay runs from the end of the kick. An nfet reset on
D was tried first and gave margins of 650 us or more, but the converter's
operating point then failed at ss_cold, even with the reset held off, so D
has no path to VSS. The bench now measures the release at half the final
supply. The hold margin (release less the last time an output is outside
1%) reads as follows (``signoff sim benches/review.toml bias`` and
``signoff sim benches/crossings.toml bias`` on the cells with and without
XMHS).

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - After
   * - tt
     - +531 us
     - +887 us
   * - ss_cold
     - +651 us
     - +917 us
   * - ff_hot
     - -111 us
     - +216 us
   * - ff, 1.62 V, 70 C
     - no release
     - +654 us
   * - ss_cold, passives low
     - +396 us
     - +657 us
   * - ff_hot, passives high
     - +186 us
     - +518 us

On the extracted core the start-up row moved from 22.38 to 23.89 ms at tt,
25.97 to 25.49 ms at ss_cold and 21.47 to 22.32 ms at ff_hot, and settling
stayed within 23.9 ms. The output spike near 3 ms in the start-up record,
which does not depend on the release time, grew from 6.3 to 11.2 times the
final output at tt. No row judges it.

21.1 Trim gain at ff, 1.62 V, 70 C
----------------------------------

At that crossing the trim bench reads g32 1.0129 at 1 nA and 1.0061 at
10 nA. Operating points at code 32 put the whole shift in the trim
mirror's output against input, not in the output mirror. It is reverse
leakage of the pfet drains to their n-well, about 0.3 pA for each W = 4 um
L = 20 um unit at 70 C. The diode side and the output copies leak in
proportion, but the output cascodes' junctions (XMPFC and the XMB*_C
devices, about 8 pA in all) have no counterpart on the diode side and add
a fixed +9 pA to IOUT, +0.9% at 1 nA and +0.09% at 10 nA. With only those
junction areas set to zero the shift falls to 0.06%. The shift grows
steeply with temperature (0.08% at 50 C, 2.8% at 85 C at ff and 1.62 V).
The trim block was not changed. No row of the specification is judged at
that crossing, and the figure is kept in the range crossings document.

22 Waveform operating point on the extraction at ss_cold
========================================================

On the first drawing of the rebuilt conveyors the 10 nA sine of the
accuracy command found no operating point at ss_cold with KLU (dynamic
gmin, true gmin and source stepping all failed from the +1 nA start),
while the same deck cut to its operating point converges with the default
solver. A waveform whose run fails is now run once more without KLU. In
the clean-clone CI run of revision 42d8e52 the 10 nA triangle and square
at ss_cold took that second run. The command's other runs are unchanged.

23 Phase margin on the extraction
=================================

The first drawing of the rebuilt conveyors read 51.39 deg at tt, 53.90 deg
at ss_cold and 42.68 deg at ff_hot, each the rectifier loop at +1 nA,
against 62.7 deg at ff_hot on the schematic (``signoff sim
signoff/oloid_rms.toml stability``). The output pole of that loop fell
from 520 to 270 kHz at tt as the capacitance on Y rose from 25.7 to
48.6 fF. Isolating runs at ff_hot on copies of the extracted netlist, each
with the wiring capacitors of some nets removed, gave the following least
margins.

.. list-table::
   :header-rows: 1

   * - Wiring removed from
     - Rectifier loop at +1 nA
     - Whole row
   * - nothing
     - 42.68 deg
     - 42.68 deg
   * - VGN and PD of the sink path (26.6 and 18.8 fF)
     - 59.89 deg
     - 56.45 deg
   * - Y (22.4 fF)
     - 47.01 deg
     - 47.01 deg
   * - SENSE_IIN and FORCE_IIN
     - 42.51 deg
     - 42.51 deg
   * - SK, SKR and DPL
     - 43.36 deg
     - 43.36 deg

So the sink path's two low-impedance nodes, whose poles at 1 nA sit near
300 to 500 kHz with that wiring, cost most of the margin. The loop rows of
each conveyor were redrawn as one band, the nfet row below a shared
channel and the pfet row above it, drawn upside down, so that Y, PD and
VGN each take one met2 track. The wiring fell to 8.55 fF on VGN, 6.21 fF on
PD and 10.75 fF on Y (8.47, 4.03 and 10.70 fF in the VREF buffer), and the
row now reads 53.85 deg at ff_hot, 60.94 deg at tt and 63.30 deg at
ss_cold, still the rectifier loop at +1 nA (the same command on the new
drawing).

On ten fixed-seed mismatch samples of the extraction (``make
stability-mismatch``) the least margin is 50.11 deg at ss_cold and 40.30
deg at ff_hot, where a second sample reads 43.55 deg. In both the
rectifier loop's crossover at +1 nA moves from 49 to 73 kHz over the
samples. The inverter's current, set by the replica on the shared rail, is
the likely cause, but it was not isolated. The stability row judges the nominal
part only, so it is met, and the margin on mismatch stays recorded here.

24 Gain spread and its share table
==================================

With the rebuilt conveyors the untrimmed gain row is met on the
extraction. On the first drawing the 90 samples read -9.54% to +13.04%,
with a mean of +1.37%, +1.29% and +2.13% and a sigma of 5.48%, 5.67% and
5.20% at tt, ss_cold and ff_hot (whole sign-off run on that drawing). On
the drawing of revision 42d8e52 they read -11.50% to +12.79%, with a mean
of -0.67%, -0.86% and +0.27% and a sigma of 4.92%, 5.11% and 4.64%
(clean-clone CI run). The extractor numbers the devices afresh with each
drawing, so the fixed seeds draw different devices, and the mean moves by
about 2% between the two. The mean is now within the 1% aimed at, and the
sigma of 4% is not reached.

The share table of ``make mismatch`` could not be made at ss_cold. Its
first form solved every 1 mV step from scratch and stopped on an operating
point that gmin and source stepping could not find. Started from the
nominal part's operating point, the steps then drifted: each output
stayed away from the nominal part after its threshold was set back, until
the gains read 0.5 to 3.9 nA. The circuit is now read in again after every
step, which removed the drift, but 27 steps of 1 mV in the squarer, the
filter and the output mirror still move the gain by more than 10%, which
is another operating point and not a sensitivity, and the command now
refuses such a run. So the blocks' shares were not measured and no
device was resized for the spread. The gain row's own samples, solved as
whole parts from the nominal start, are not affected.
