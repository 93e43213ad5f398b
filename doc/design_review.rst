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
       RECT_DC_FIGURE
   * - R2
     - A loop gain of 30 at 1 kHz leaves 31 to 37 deg of margin.
     - blocks stability
     - Loop sized from 45 deg, loop gain about 10 at 1 kHz.
     - ``stability`` row (Tian double injection at the split ports):
       STABILITY_FIGURE
   * - R3
     - A 2 nA amplifier slews the gate lines, so a 1 nA square edge loses
       70 to 130 us.
     - blocks rms_square_1n and rms_square_10n
     - Class-AB drive, lines under 0.3 pF, crossing delay in the model.
     - ``rectifier_step`` (+-1 and +-10 nA squares on 1 us edges):
       RECT_STEP_FIGURE
   * - R4
     - A pfet with its source on IIN has no bias point at ss_cold; a stacked
       pfet loop needs 1.7 to 1.9 V.
     - blocks every row at ss_cold
     - No pfet source on IIN or VREF, no stacked loops.
     - ``headroom`` command (least VDS - VDSsat of each block at ss_cold):
       HEADROOM_FIGURE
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
       SETTLE_FIGURE
   * - R7
     - With 2% devices sigma(G) is 4.7 to 5.7%, so one of 30 samples exceeds
       15% with high probability.
     - blocks gain_untrimmed
     - sigma(G) <= 3%, 1.5% on fast lines and 1% on slow ones.
     - ``gain`` row, 30 samples at each corner: GAIN_FIGURE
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
       SQUARER_FIGURE
   * - R10
     - Bypassing the abs(Iin) line puts a pole below the rectified signal.
     - blocks rms_sine_1n, rms_triangle_1n
     - Only bias and cascode lines are bypassed.
     - ``supply`` row and ``rms_sine_1n``: SUPPLY_FIGURE
   * - R11
     - Default gmin and abstol add pA per junction; a failed operating point
       silently becomes a transient.
     - corrupts figures silently
     - abstol and gmin at 1e-15, transients from the RMS-equivalent operating
       point, optran off.
     - ``tests/test_simulator.py`` (an operating point with no solution now
       fails the run); ``function`` with gmin at 1e-16: GMIN_FIGURE
   * - R12
     - The supply table miscounted ISQ and missed currents.
     - minor
     - Table recounted, 98 nA.
     - ``power`` row: POWER_FIGURE
   * - R13
     - The CPU estimate left out fault reruns and the serial accuracy run.
     - minor
     - Faults aimed at short benches.
     - CI wall time in the README: CI_FIGURE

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
     - S2_STATUS
     - S2_FIX
   * - S3
     - The supply bench used one input polarity, while each polarity uses
       different output devices.
     - fixed
     - ``supply`` runs at +1 nA and at -1 nA and reports the signed shift of
       larger magnitude: SUPPLY_POLARITY_FIGURE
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
