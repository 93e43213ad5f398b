.. ---------------------------------------------------------------------------
.. design_review.rst   review findings and the runs that cover them
.. ---------------------------------------------------------------------------

=============================
oloid-rms design review table
=============================

1 Findings on the plan
======================

The plan was reviewed by reading and hand calculation before any circuit was
designed. The findings, the fixes carried into the plan and the runs that now
cover them are listed in the following table. A figure names the run that
made it. All figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run, figure
   * - R1
     - VREF carries the whole input current; a replica biased at a few nA
       runs to a rail.
     - blocks the 10 nA rows and stability
     - VREF buffer with the rectifier's amplifier and output stage, rated
       +-17.3 nA within 2 mV.
     - ``rectifier_dc`` (DC sweep to +-17.3 nA, largest abs(V(IIN) - V(VREF))):
       1.45 mV at tt, with the abs(Iin) error 1.13% at 1 nA (``make review``).
   * - R2
     - A loop gain of 30 at 1 kHz leaves 31 to 37 deg of margin.
     - blocks stability
     - Loop sized from 45 deg, loop gain about 10 at 1 kHz.
     - ``stability`` row (Tian double injection at the split ports):
       least 51.2 deg at ss_cold, 58.8 deg at tt and 66.3 deg at ff_hot (whole sign-off run), with the splitter biasing both loops.
   * - R3
     - A 2 nA amplifier slews the gate lines, so a 1 nA square edge loses
       70 to 130 us.
     - blocks rms_square_1n and rms_square_10n
     - Class-AB drive, lines under 0.3 pF, crossing delay in the model.
     - ``rectifier_step`` (+-1 and +-10 nA squares on 1 us edges):
       60.5 us and 37 fC at 1 nA, 33 us and 197 fC at 10 nA, at tt (``make review``). Still open and listed, because the target is 5 us and 1 fC.
   * - R4
     - A pfet with its source on IIN has no bias point at ss_cold; a stacked
       pfet loop needs 1.7 to 1.9 V.
     - blocks every row at ss_cold
     - No pfet source on IIN or VREF, no stacked loops.
     - ``headroom`` command (least VDS - VDSsat of each block at ss_cold):
       at ss_cold the least margins of conducting devices are 95 mV (output mirror), 79 mV (trim), 35 mV (squarer), 14 mV (filter), -28 mV (rectifier and VREF buffer, a class-AB floating device at -17.3 nA) and -41 mV (the splitter's series-stacked VCP diode, in triode by construction) (``make review``). Short of the 150 mV of the plan, still open.
   * - R5
     - No probe can be inserted inside an extracted cell.
     - blocks stability
     - Rectifier and VREF buffer bring sense and force out as two ports.
     - ``stability`` bench opens both loops at those ports; the extracted
       cell is not drawn yet.
   * - R6
     - IFB on the trim array's gate line makes IOUT overshoot 2 to 10 times
       after zero input.
     - blocks settling and startup
     - Small output mirror inside the loop, trim mirror outside it.
     - ``settle`` and ``startup`` print the peak over the known-good output:
       settling peaks at 1.002 to 1.004 times the DC output, start-up at 4.3 to 21.7 times (whole sign-off run). Start-up is open and listed.
   * - R7
     - With 2% devices sigma(G) is 4.7 to 5.7%, so one of 30 samples exceeds
       15% with high probability.
     - blocks gain_untrimmed
     - sigma(G) <= 3%, 1.5% on fast lines and 1% on slow ones.
     - ``gain`` row, 30 samples at each corner: sigma 8.7%, 9.0% and 8.3% at tt, ss_cold and ff_hot, with 4 to 5 of the 30 samples outside 15% at each (whole sign-off run). Open and listed.
   * - R8
     - Half an LSB plus DNL and the drift of a trimmed mismatch error exceed
       the budget.
     - costs margin, product escape
     - The trim measures the neighbouring codes and keeps the best.
     - ``tests/test_trim.py`` (a 0.8 LSB DNL at the computed code makes the
       search keep the neighbour); mismatch samples trimmed at 27 C and
       remeasured at the corners are not run yet.
   * - R9
     - At IC 0.1 the squarer reads 6.5% low at crest factor 4.
     - blocks model_cf4, costs level margin
     - IC <= 0.01 at 30 nA, ranges to 17.3 nA.
     - ``squarer`` bench at (Iin, IFB) = (4, 1), (14.1, 10), (17.3, 10) nA:
       -1.19%, +0.30% and +0.21% at tt, -1.34%, +0.12% and -0.01% at ss_cold, -0.92%, +0.46% and +0.42% at ff_hot (``make review``). The (4, 1) point misses 0.3%, because the kit model's source slope varies with current density. Open.
   * - R10
     - Bypassing the abs(Iin) line puts a pole below the rectified signal.
     - blocks rms_sine_1n, rms_triangle_1n
     - Only bias and cascode lines are bypassed.
     - ``supply`` row and ``rms_sine_1n``: the supply row reads -10.8% at tt (open and listed); rms_sine_1n reads +1.16% at worst (met).
   * - R11
     - Default gmin and abstol add pA per junction; a failed operating point
       silently becomes a transient.
     - corrupts figures silently
     - abstol and gmin at 1e-15, transients from the RMS-equivalent operating
       point, optran off.
     - ``tests/test_simulator.py`` (an operating point with no solution now
       fails the run); ``function`` with gmin at 1e-16: the sine output moved from 1.0308 nA to 1.0308 nA and the error from 0.7388% to 0.7396% at tt (``make review``).
   * - R12
     - The supply table miscounted ISQ and missed currents.
     - minor
     - Table recounted, 98 nA.
     - ``power`` row: 0.379 uW at tt (whole sign-off run).
   * - R13
     - The CPU estimate left out fault reruns and the serial accuracy run.
     - minor
     - Faults aimed at short benches.
     - CI wall time in the README: 585 s for the whole .ci/run on 8 cores.

2 Second review of the plan
===========================

A second reading of the plan and the specification raised five more cases.
Each is entered below with its status.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 48

   * - ID
     - Failing case
     - Status
     - Fix, test or run
   * - S1
     - The core is never assembled, so no DRC, LVS or extraction sees the
       wires between its cells (a swapped IFB and IREP, a short, ISQ routed
       beside IIN).
     - not built yet
     - The drawn core must be one cell that places and routes the cells, with
       the ISQ probe and both loop-break ports brought out, and it is what the
       rows simulate. It stands on the pending list.
   * - S2
     - A 2 nA amplifier cannot move both gate lines 155 mV in 5 us, so the
       reversal takes about 15 us and parks about 30 fC.
     - still open (listed)
     - The drive now grows exponentially with the IIN deviation in both directions and never saturates, and the slow integrator only holds DC. ``rectifier_step`` at tt: 60.5 us and 37 fC at 1 nA (192 us before). The pending list holds the reversal.
   * - S3
     - The supply bench used one input polarity, while each polarity uses
       different output devices.
     - fixed
     - ``supply`` runs at +1 nA and at -1 nA and reports the signed shift of
       larger magnitude: -10.8% at tt (whole sign-off run), still open and listed.
   * - S4
     - Start-up was judged against its own final value, so a converter stuck
       at a wrong output passes.
     - fixed
     - ``settle`` and ``startup`` centre the 1% band on the DC output of an
       operating point at 1 nA at the same corner and code; an output that
       never stays in the band reads as the whole record and prints
       settled = 0 (``tests/test_measure.py`` holds an output stuck low).
   * - S5
     - The post-trim rows trim nominal devices, so the drift of a trimmed
       mismatch error is never gated.
     - not built yet
     - The accuracy command must trim fixed-seed mismatch samples at 27 C,
       remeasure the same draws at the corner with DC inputs and add the
       worst drift to each nominal error. It stands on the pending list.

3 Findings on the first circuit and on the revised plan
=======================================================

The first whole circuit was reviewed by reading and by short isolating runs
(R14 to R20), and the plan revised for those findings was reviewed again
(R21 to R25). Each finding, what was done and the run that now covers it
are listed in the following table. Figures are from the schematic unless the
extracted core is named, and each names its run. "Whole sign-off run" is the
``.ci/run`` quoted in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run, figure
   * - R14
     - IIN is no virtual ground at 1 kHz: the class-AB cells need 73 mV at
       10 nA and a 1 ms integrator removes it, so 1 to 3.2% of a 10 nA
       square flows in the source.
     - blocks rms_square_10n
     - Loops rebuilt around a small output pair with matched diodes outside
       the loop, a flat gain of 1.7 and a trip-point integrator with its
       zero near 1.5 kHz (failure note 10).
     - ``input_node`` bench (``signoff sim benches/review.toml input_node``,
       tt): half-period mean of V(IIN) - V(VREF) at a 10 nA square 57 mV
       (165 mV before); the source's share differs by 2.94% between DC and
       1 kHz against 0.2%, open and listed. rms_square_10n after trim:
       README table.
   * - R15
     - The squarer current shifts -10.5% under supply ripple.
     - blocks supply_ripple
     - The shift was a measurement artefact: the mean over computed points
       counted the 1 ns edge spikes unevenly. The supply bench now reads a
       charge integrator (failure note 9.1, 11.4).
     - ``supply`` row: README table. Step-limit study at tt: -10.47% with a
       10 ns limit and +0.097% with 1 ns by the old mean, +0.114% and
       +0.088% by the integrator. One-block ripple run: ``make
       supply-blocks`` (not run in this revision).
   * - R16
     - Start-up overshoots from charge put on CAP during the ramp.
     - blocks startup
     - HOLD from the splitter clamps CAP to VSS until the bias has settled,
       and presets the output and feedback lines (failure note 9.2).
     - ``startup`` row: README table, met on the extraction (26.2 ms worst,
       ss_cold), after the bench's reference current was ramped with the
       supply and the splitter's start-up latch was removed (failure notes
       13.4 and 12.1). At ff 1.62 V 70 C the hold line never crosses 0.9 V
       in the bias bench (``make crossings``, before the latch change), open
       and listed.
   * - R17
     - The trim mirror's 19,300 um2 gate line puts a 2 ms pole after the
       filter.
     - costs start-up and the cavg fault
     - An nfet follower on a 10 nA tail drives the line; the copies'
       cascodes follow the diode drain so that the gain does not move with
       level (failure notes 9.3 and 11.3).
     - ``trim`` bench at tt: pole 861 Hz at 1 nA, DNL at the MSB 0.033 LSB
       (nominal devices), g32 1.0052 at 1 nA and 1.0053 at 10 nA; 0.38%
       apart at ff_hot, open. The cavg_mult fault: faults check of the whole
       sign-off run.
   * - R18
     - sigma(G) is 8.3 to 9.0%, three times the plan.
     - blocks gain_untrimmed
     - A table of each block's share from threshold sensitivities (``make
       mismatch``), then the rectifier's copies moved to 56 and 128 um2
       diodes outside the loop, the trim mirror's input stack and the output
       mirror enlarged.
     - Table at tt before the changes: rectifier 6.8%, filter 3.6%, output
       mirror 2.2%, squarer 1.5%, trim 1.1%, total 8.2%. ``gain`` at
       ss_cold, 30 samples, schematic: 29 samples from -11.0% to +12.8%,
       sample 15 without an operating point at gmin 1e-15 (failure note 12).
       On the extraction, with every sample started from the nominal
       part's operating point (failure note 12.3), all 90 samples have a
       figure: -8.00 to +15.38%, two samples above the limit (``signoff
       run signoff/oloid_rms.toml`` on revision 2dc4418).
   * - R19
     - The after-trim errors at 1 and 10 nA differ by 2% (a 15 to 20 pA
       floor in abs(Iin)).
     - costs margin on every after-trim row
     - The floor was the class-AB minimum current counted by both halves'
       copies; the rebuilt loop holds it near 1 pA (failure note 10.2).
     - ``rectifier_dc`` at tt: excess over abs(Iin) +2.4 pA at 1 nA and
       +25 pA at 10 nA. The accuracy command prints level_sine_pct on the
       extraction: -0.86% at tt, +0.42% at ss_cold and -9.06% at ff_hot,
       where the loop oscillates at 10 nA (failure note 16; ``signoff run
       signoff/oloid_rms.toml`` on revision 2dc4418).
   * - R20
     - The stability bench loaded the rectifier with two diodes and repeated
       one block 16 times.
     - minor
     - The bench now opens both loops at the core's split ports with the
       splitter, the capacitor and the real load, in one loop.
     - ``stability`` row: 48.6 deg at ff_hot on the schematic, -0.98 deg on
       the extraction (failure note 14.3), 10.55 deg at tt and 8.18 deg at
       ss_cold now that each point starts from the level below it (``signoff
       run signoff/oloid_rms.toml`` on revision 2dc4418); three attempts
       reached 20.3 deg and are not merged (failure note 14.4), open and
       listed.
   * - R21
     - Gain, matching and margin cannot all hold while the matched copies
       sit on the loop's lines.
     - blocks stability or gain_untrimmed
     - As R14. The flat gain alone left a 1 nA square's share 3.8 to 5.9%
       against 1.8 to 2.5% at DC, so a fast integrator was kept (failure
       note 10.3).
     - ``input_node`` and ``stability`` as above.
   * - R22
     - A cascode on the squarer's output does not fit at ss_cold.
     - blocks supply_ripple
     - No cascode was needed, see R15.
     - ``supply`` row.
   * - R23
     - The trim line takes about 40 ms to pull down with DNL-sized units.
     - blocks startup
     - Follower, as R17.
     - ``startup`` row.
   * - R24
     - The accuracy budget summed to 3% and its drift line covered 2.7
       sigma.
     - costs margin
     - The accuracy command trims ten fixed-seed mismatch samples at 27 C
       and 1.8 V by DC, remeasures the same draws at the corner, and widens
       every after-trim figure by the worst drift beyond the nominal part's.
     - accuracy rows, drift_excess_pct (README table); at ff_hot before the
       rebuild the excess was 1.68% (``signoff sim signoff/oloid_rms.toml
       accuracy --corner ff_hot``).
   * - R25
     - A route beside IIN is no fault to plant, and the core's analog
       configuration needs its own corners.
     - configuration error
     - Planted fault riser_via_left_out (the via2 loop skips the first row);
       signoff/core.toml writes its three corners.
     - ``signoff run signoff/core.toml``: LVS catches the fault (143 nets
       against 126); DRC and LVS pass on the clean core.

4 Findings on the second landing and on the rebuilt conveyor plan
=================================================================

The second landing was reviewed from a clean clone with one transient of
the extracted core saved (R26 to R30, R36, R37), and the plan revised for
those findings was reviewed by reading (R31 to R35). The conveyors were
then rebuilt as two-node loops (design failure note 19). Each finding, what
was done and the run that now covers it are listed in the following table.
"Whole sign-off run" is the ``.ci/run`` quoted in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run, figure
   * - R26
     - The rectifier loop holds about ten high-impedance nodes, and drawn
       its margin falls to -1.0 deg at ff_hot.
     - blocks stability and the 10 nA rows
     - Two high-impedance nodes a loop (the conveyor node and the inverter
       output Y), gain falling with the output current by a replica of the
       conducting output device, loop devices drawn first.
     - ``stability`` row, extracted: 53.85 deg at ff_hot, 60.94 deg at tt and 63.30 deg at ss_cold, each the rectifier loop at +1 nA (``signoff sim signoff/oloid_rms.toml stability`` on revision c48cebd). The bench prints
       each node's pole and capacitance (C on IIN about 690 fF with the
       source, on Y about 48 fF extracted against 26 fF on the
       schematic). 10 nA rows: README table.
   * - R27
     - The trip-point integrator takes 126 us to reverse at a 1 nA square
       edge, which costs model_cf4.
     - blocks model_cf4
     - No integrator. The reversal is now set by the matched diode nodes,
       which must charge from their rest current at each onset (design
       failure note 20).
     - ``rectifier_step`` at tt: the abs copy within 5% 159.5 us after a
       1 nA edge (loop 27 us), 1.65% of a half period parked (``signoff
       sim benches/review.toml rectifier_step``), reversal open and listed.
       model_cf4 on the conveyor model: README table, open and listed.
   * - R28
     - sigma(G) of 5.0 to 5.45% with a mean of +1.8 to +2.5%, and the
       waveform error taking most of the 3%.
     - blocks gain_untrimmed
     - The rebuilt conveyors; the waveform error broken down by block
       (``make breakdown``).
     - gain row, 90 samples on the extraction: -11.50 to +12.79%, mean
       -0.86 to +0.27%, sigma 4.64 to 5.11% over the corners (whole
       sign-off run). Breakdown at ss_cold: sine against DC -0.30%,
       rectifier -1.09%, squarer -0.19%, filter +0.99% (``signoff sim
       benches/review.toml breakdown --corner ss_cold``, schematic).
   * - R29
     - At ff, 1.62 V and 70 C the hold line never crosses 0.9 V, and the
       filter reads 2 to 4.5% high.
     - crossing not covered
     - The hold's charge path opens after the start-up kick, and the bench
       measures the release at half the supply (design failure note 21).
     - ``make crossings``: released at 1269 us there, 654 us after the
       outputs settle. The filter still reads +2.3 to +4.5% there and the
       trim gain moves 0.68% from 1 to 10 nA (range crossings document).
   * - R30
     - HOLD is released 111 us before the splitter's outputs settle at
       ff_hot.
     - minor
     - As R29.
     - ``bias`` bench: 216 us after the outputs settle at ff_hot, 518 us or
       more at every other corner and crossing.
   * - R31
     - A source-coupled complementary output pair puts a pfet source on
       IIN.
     - blocks every ss_cold row
     - nfet sink on the matched nfet diode, nfet follower into the matched
       pfet diode, and a common-gate device on Y for the sink's inversion.
       Headroom table first.
     - Conveyor headroom document: least margin 73 mV (VREF buffer's XQ
       at -17.3 nA), IIN window 0.495 to 0.697 V with the trip point at
       0.512 V at ss_cold (``signoff sim benches/review.toml branches
       --corner ss_cold``).
   * - R32
     - The figures used one node's state; with VREF's the IIN port needs
       14 mV at 1 nA and 50 mV at 10 nA, and the edge charge 2.4%.
     - costs every row (1) case
     - Both nodes in every figure.
     - ``input_node`` at tt: +5.6 and -5.9 mV at +-1 nA, +47.6 and -31.7
       mV at +-10 nA, share change 0.18% (DC) and 0.28% (sine) from 1 to
       10 nA. ``rectifier_step``: 1.65% parked.
   * - R33
     - The VREF buffer's replica sits at VREF, so it needs its own gain
       bound and a capacitor.
     - blocks the VREF margin
     - 3 pF of MIM on VREF as its own cell (cref), outside the core.
     - ``stability`` row, VREF loop: least 63.33 deg at ff_hot, at +1 nA (``signoff sim signoff/oloid_rms.toml stability`` on revision c48cebd).
   * - R34
     - The replica's effective ratio falls with the level and moves with
       its mismatch.
     - costs margin at 10 nA
     - Replica and follower of one unit, ratios by unit count; margin run
       on mismatch samples.
     - ``make stability-mismatch``: ten fixed-seed samples on the extraction, least
       50.11 deg at ss_cold and 40.30 deg at ff_hot, where two samples
       fall below 45 deg (the rectifier loop at +1 nA, whose crossover
       moves from 49 to 73 kHz over the samples). The row judges the nominal part; the margin on mismatch stands in design failure note 23.
   * - R35
     - The reversal is about 14 us, not 6 us, and doubling the amplifier
       current costs about 0.48 uW.
     - the plan's 10 us missed
     - Reversal aimed at 15 us, amplifier current not doubled.
     - Loop reversal 27 to 47 us at a 1 nA edge over the corners; power
       row 0.430 uW at tt (whole sign-off run). The
       two loops with their rails take 40.0 nA idle and 107.7 nA at a
       10 nA sine at tt (``input_node`` bench), against 30 and 78 nA of
       the second circuit.
   * - R36
     - The amplifier labelled an inverter was a pfet differential pair
       against a trip reference.
     - technique missing
     - A subthreshold inverter, both gates on the conveyor node, on a
       servoed upper rail VH that both conveyors share, so the trip points
       track.
     - ``input_node`` at tt, ss_cold and ff_hot: V(IIN) - V(VREF) within
       5.9 mV at +-1 nA at every corner. Mismatch samples of V(IIN) -
       V(VREF) were not run.
   * - R37
     - At tt VREF rang near 45 kHz after each crossing and V(IIN) -
       V(VREF) reached +-150 mV at 10 nA.
     - costs every 10 nA row at tt
     - As R26 and R32.
     - 10 nA rows at tt on the extraction: +0.74% (sine), +0.98%
       (triangle), -0.48% (square) after trim (whole sign-off run).
   * - R38
     - A tenfold fall, or a rise at ff_hot after a longer quiet input,
       settles slower than the settling row.
     - datasheet misstated
     - Conditions narrowed and the fall explained.
     - Settling row covers only the rise after 50 ms at zero.
