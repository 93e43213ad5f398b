.. ---------------------------------------------------------------------------
.. datasheet.rst   oloid-rms true RMS-to-DC converter macro
.. ---------------------------------------------------------------------------

==========================================
oloid-rms true RMS-to-DC converter macro
==========================================

1 Description
=============

oloid-rms is an always-on true RMS-to-DC converter hard macro for SKY130
(nfet_01v8, pfet_01v8 and cap_mim_m3_1). It takes a bipolar signal current of
1 to 10 nA RMS and sources a DC output current equal to its RMS value. A
6-bit code, set once in production, trims the gain. The macro draws about
0.38 uW from the 1.8 V core rail, so the MCU can watch signal energy without
waking its ADC and CPU.

The computation is implicit. A class-AB current-mode rectifier forms
abs(Iin), a weak-inversion translinear squarer/divider forms
ISQ = Iin^2/IFB from it and a copy IFB of the converter's own output, and a
log-domain low-pass on a 100 pF MIM capacitor averages ISQ into IOUT with a
time constant of about 12 ms. In steady state mean(Iin^2/IOUT) = IOUT, so
IOUT is the RMS value of Iin and no standing current is subtracted. An
output mirror copies IOUT after the feedback tap into a binary-weighted PMOS
trim mirror, which drives the pin.

::

    source: Iin || 1 GOhm || 0.5 pF, returned to VREF
        |                 |
       IIN              VREF <--- [ VREF BUFFER ]
        |
   [ RECTIFIER ] --abs(Iin)--> [ SQUARER/DIVIDER ] --ISQ--> [ LOG-DOMAIN LPF ] --IOUT--> [ OUTPUT MIRROR ] --> [ TRIM MIRROR ] --> IOUT pin
                                      ^                        | CAVG 100 pF              |                    TRIM5..TRIM0
                                      +------------------------------------ IFB ---------+
   IBIAS 5 nA --> [ BIAS SPLITTER + START-UP ] --> bias currents and cascode lines

The core (rectifier, VREF buffer, squarer/divider, filter transistors,
output and trim mirrors) is a drawn cell of 327.2 um by 656.7 um. The bias
splitter and the averaging capacitor sit beside it.

.. image:: core.png
   :width: 40%

2 Ports
=======

The top subcircuit ``oloid_rms`` has the following ports, in this order.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Range
     - Description
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - core rail
   * - VSS
     - ground
     - 0 V
     -
   * - IIN
     - input
     - +-17.3 nA peak
     - signal current, held at the level of VREF
   * - VREF
     - output
     - +-17.3 nA
     - buffered return of the input source
   * - IBIAS
     - input
     - 5 nA
     - reference current into the pin, from at least 100 GOhm
   * - IOUT
     - output
     - 0.3 to 13 nA
     - RMS current sourced into a load held between 0.2 V and VDD - 0.6 V
   * - TRIM5..TRIM0
     - input
     - CMOS levels
     - gain code, G = 0.70 + code x 0.60/63, nominal 32

3 Electrical characteristics
============================

The figures below hold over 1.62 to 1.98 V and 0 to 70 C. Each is the worst
of the three sign-off corners (tt at 1.8 V and 27 C, ss_cold at 1.62 V and
0 C, ff_hot at 1.98 V and 70 C) unless a corner is named. The source is a
current source with 1 GOhm and 0.5 pF in parallel, returned to VREF, and the
output is held at 0.6 V. Transistor figures come from the extracted core
with the splitter and capacitor as schematics, from `signoff run
signoff/oloid_rms.toml` in the clean-clone CI run of revision a20bb45 unless
another run is named.
Model figures come from the Verilog-A model with parameters taken from the
extracted core at the same corner, from the same run. Rows after trim use the
code that the production trim picks at 27 C and 1.8 V (31 at every corner),
widened by the worst drift of ten trimmed mismatch samples.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Limit
     - Figure
     - Where
     - Source
   * - RMS error, untrimmed (code 32)
     - 1 nA-RMS sine, 1 kHz, against the mean +-1 nA DC output
     - +-3%
     - +2.47%
     - ss_cold
     - extracted
   * - RMS error after trim
     - 1 nA-RMS sine, triangle, square, 1 kHz
     - +-3%
     - +2.64%, +2.80%, +1.32%
     - ss_cold, ss_cold, tt
     - extracted
   * - RMS error after trim
     - 10 nA-RMS sine, triangle, square, 1 kHz
     - +-3%
     - +10.74%, +10.2%, +10.56% (missed)
     - ff_hot
     - extracted
   * - RMS error after trim
     - 10 nA-RMS sine, triangle, square, 1 kHz
     - +-3%
     - +3.05% (missed), +2.66%, +2.58%
     - tt
     - extracted
   * - RMS error after trim, stretch
     - 300 pA-RMS sine, 1 kHz
     - +-5%
     - -7.47% (missed)
     - ff_hot
     - extracted
   * - Untrimmed gain error
     - 30 mismatch samples a corner, code 32, +-1 nA DC
     - +-15%
     - -8.00 to +15.38% (2 of 90 samples above)
     - ss_cold
     - extracted
   * - Output ripple, peak to peak
     - 1 nA-RMS sine, 1 kHz
     - 2.5%
     - 0.38%
     - ff_hot
     - extracted
   * - Squarer current shift under supply ripple
     - 1 nA DC, 50 mVpp 1 MHz square on VDD, 1 ns edges, 100 periods
     - +-2%
     - -1.09%
     - ss_cold
     - extracted
   * - Settling to 1%
     - input step from zero to 1 nA DC
     - 40 ms
     - 24.0 ms
     - ff_hot
     - extracted
   * - Start-up to 1%
     - 1 ms supply ramp from 0 V, 1 nA DC
     - 40 ms
     - 26.2 ms
     - ss_cold
     - extracted
   * - Supply power
     - 10 nA-RMS sine, 1 kHz
     - 0.5 uW
     - 0.382 uW
     - tt
     - extracted
   * - Phase margin, rectifier and VREF loops
     - DC inputs of +-1, +-3, +-10 and +-17.3 nA
     - 45 deg
     - -0.98 deg (missed); 10.55 deg at tt, 8.18 deg at ss_cold
     - ff_hot
     - extracted
   * - DC transfer error after trim
     - 0.1 to 30 nA DC, both polarities
     -
     - +1.28% at 0.1 nA, within +-0.5% from 0.33 to 30 nA
     - tt
     - extracted (`make curves`)
   * - Trim step
     - codes 0 to 63, +-1 nA
     -
     - 0.944% of the gain at code 32, monotonic, DNL within -0.03 to +0.01 LSB
     - tt
     - extracted (`make curves`)
   * - Model RMS error after trim
     - 1 nA-RMS bipolar pulse train, 2 ms period, crest factor 1
     - +-3%
     - +1.35%
     - ff_hot
     - model
   * - Model RMS error after trim
     - as above, crest factor 2
     - +-3%
     - +2.14%
     - ff_hot
     - model
   * - Model RMS error after trim
     - as above, crest factor 3
     - +-3%
     - -2.46%
     - ss_cold
     - model
   * - Model RMS error after trim
     - as above, crest factor 4
     - +-3%
     - -5.24% (missed); -3.62% at tt
     - ss_cold
     - model
   * - Model RMS error after trim, stretch
     - as above, crest factor 10
     - +-5%
     - -25.95% (missed)
     - ss_cold
     - model
   * - Model against transistors
     - 1 nA-RMS sine, 1 kHz, same code
     - +-2%
     - +1.74%
     - ff_hot
     - model

4 Typical curves
================

The curves are drawn by ``python3 -m oloid_rms.plots`` (``make plots``) from
the run folders of ``make curves`` (revision 3b9e41d) and of the whole
sign-off run of revision 2dc4418, whose circuit is the one of section 3.
All three come from the extracted core at tt.

The DC transfer after trim (code 31) is shown in the following figure. Each
point is an operating point started from the one below it.

.. image:: transfer.png

The output after an input step from zero to 1 nA, and after a 1 ms supply
ramp with 1 nA applied, is shown in the following figure.

.. image:: responses.png

The trim law measured at every code, against the designed law scaled to the
measured gain at code 32, is shown in the following figure.

.. image:: trim_law.png

5 Trim procedure
================

The trim is done once per part at 27 C and 1.8 V. The tester applies 1 nA
DC of each polarity through the specified source and averages the two
outputs into a gain. Code 32 is measured first, the gain law then predicts
a code, and that code and its two neighbours are measured. The code whose
gain lies nearest unity is kept, the lower one on a tie. The tester record
is a CSV file with the columns code, input_na and output_na, and the
command below prints the code on its last line.

::

    python3 -m oloid_rms.trim RECORD.csv

A record that cannot be read, is garbled, or lacks a code that the search
needs stops the command with exit status 1 and a message that names the
record line. The code holds across supply and temperature: ten trimmed
mismatch samples drift from the nominal part by at most 0.29% at ss_cold and
0.40% at ff_hot (accuracy command of the sign-off run).

6 Application notes
===================

6.1 Source impedance
--------------------

The specified source is a current source with 1 GOhm and 0.5 pF in
parallel, returned to VREF. The rectifier holds IIN at the level of VREF
(within 2 mV at DC), so the source's resistance takes a small share of the
signal. A lower source resistance takes a larger share and lowers the
gain, and a larger source capacitance slows the crossings. Return the
source to VREF, never to VSS, because VREF sits near 0.4 V.

6.2 Output load
---------------

IOUT sources the RMS current into a load held between 0.2 V and VDD - 0.6 V.
Every figure of this datasheet is taken with the pin held at 0.6 V by a
voltage source. A resistive load must keep the pin within that window
over the whole output range (100 MOhm gives 0.1 to 1 V from 1 to 10 nA, so
its low end falls below 0.2 V), so a current-input stage or a load held at a
fixed voltage serves the full range better. The output follows the input with
the filter's time constant (about 12 ms), so a reading taken 40 ms after a
level change is settled to 1%.

6.3 Supply and bias
-------------------

The macro runs from 1.62 to 1.98 V and needs a 5 nA reference current into
IBIAS from a source of at least 100 GOhm. A 50 mVpp supply ripple at 1 MHz
from neighbouring standard cells moves the squarer current by about 1%.
The start-up circuit holds the averaging capacitor until the bias is up,
so the output settles within 40 ms of a 1 ms supply ramp.

7 Rows still open
=================

The rows below are not met yet and stand in signoff/pending with their
figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Cause
   * - 10 nA rows after trim
     - +10.2 to +10.74% at ff_hot
     - the rectifier loop oscillates at about 45 kHz at 10 nA on the
       extraction (failure note 16)
   * - Phase margin
     - -0.98 deg at ff_hot
     - wiring of 30 to 60 fF on every rectifier loop node (failure notes
       14.3 and 14.4)
   * - Untrimmed gain
     - +15.38% at ss_cold sample 15, +15.16% at tt sample 15
     - one draw of the 30 a corner lies just above the limit
   * - Model, crest factor 4
     - -5.24% at ss_cold, -3.62% at tt
     - the rectifier's input-node law at the pulse edges, with the
       squarer's compression at high ratios (failure note 18)

The project's own targets that are not met yet (reversal within 5 us,
the source's share of the signal, the splitter's hold margin and the
crossings of the ranges) are listed there as well.
