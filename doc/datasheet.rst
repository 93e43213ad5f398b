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
0.43 uW from the 1.8 V core rail, so the MCU can watch signal energy without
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

The core (rectifier, VREF buffer and their shared amplifier rails,
squarer/divider, filter transistors, output and trim mirrors) is a drawn
cell of 320.5 um by 610.9 um. The bias splitter, the 100 pF averaging
capacitor and the 3 pF VREF capacitor sit beside it.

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

Each figure below is the worst of the three sign-off corners (tt at 1.8 V
and 27 C, ss_cold at 1.62 V and 0 C, ff_hot at 1.98 V and 70 C) unless a
corner is named. Other crossings of supply and temperature within 1.62 to
1.98 V and 0 to 70 C can read worse. The source is a
current source with 1 GOhm and 0.5 pF in parallel, returned to VREF, and the
output is held at 0.6 V. Transistor figures come from the extracted core
with the splitter and capacitor as schematics, from `signoff run
signoff/oloid_rms.toml` in the clean-clone CI run of revision fd13cb2 unless
another run is named.
Model figures come from the Verilog-A model with parameters taken from the
extracted core at the same corner, from the same run. Rows after trim use the
code that the production trim picks at 27 C and 1.8 V (32 at every corner),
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
     - -2.51%
     - ff_hot
     - extracted
   * - RMS error after trim
     - 1 nA-RMS sine, triangle, square, 1 kHz
     - +-3%
     - -2.20%, -2.54%, -1.50%
     - ff_hot
     - extracted
   * - RMS error after trim
     - 10 nA-RMS sine, triangle, square, 1 kHz
     - +-3%
     - +2.19%, +2.71%, -1.39%
     - ff_hot, ff_hot, ss_cold
     - extracted
   * - RMS error after trim, stretch
     - 300 pA-RMS sine, 1 kHz
     - +-5%
     - -8.45% (missed); -4.16% at tt
     - ff_hot
     - extracted
   * - Untrimmed gain error
     - 30 mismatch samples a corner, code 32, +-1 nA DC
     - +-15%
     - -11.50 to +12.79%
     - ss_cold
     - extracted
   * - Output ripple, peak to peak
     - 1 nA-RMS sine, 1 kHz
     - 2.5%
     - 0.35%
     - ff_hot
     - extracted
   * - Squarer current shift under supply ripple
     - 1 nA DC, 50 mVpp 1 MHz square on VDD, 1 ns edges, 100 periods
     - +-2%
     - -1.51%
     - ss_cold
     - extracted
   * - Settling to 1%
     - input stepped to 1 nA DC after 50 ms at zero that follow 1 nA (at
       ff_hot, from an input held at zero for longer, settling takes longer)
     - 40 ms
     - 24.3 ms
     - ff_hot
     - extracted
   * - Start-up to 1%
     - 1 ms supply ramp from 0 V, 1 nA DC
     - 40 ms
     - 25.3 ms
     - ss_cold
     - extracted
   * - Supply power
     - 10 nA-RMS sine, 1 kHz
     - 0.5 uW
     - 0.430 uW
     - tt
     - extracted
   * - Phase margin, rectifier and VREF loops
     - DC inputs of +-1, +-3, +-10 and +-17.3 nA
     - 45 deg
     - 53.85 deg; 60.94 deg at tt, 63.30 deg at ss_cold
     - ff_hot
     - extracted
   * - Input node, V(IIN) - V(VREF)
     - +-1 nA and +-10 nA DC
     -
     - +5.6, -5.9 mV; +47.6, -31.7 mV
     - tt
     - schematic (``input_node`` bench)
   * - DC transfer error after trim
     - 0.1 to 30 nA DC, both polarities
     -
     - +4.59% at +0.1 nA, within +1% from 0.33 to 30 nA
     - tt
     - extracted (``make curves``)
   * - Trim step
     - codes 0 to 63, +-1 nA
     -
     - 0.944% of the gain at code 32, monotonic, DNL within -0.03 to +0.01 LSB
     - tt
     - extracted (``make curves``)
   * - Model RMS error after trim
     - 1 nA-RMS bipolar pulse train, 2 ms period, crest factor 1
     - +-3%
     - +1.81%
     - ff_hot
     - model
   * - Model RMS error after trim
     - as above, crest factor 2, 3, 4
     - +-3%
     - -19.06%, -38.14%, -56.13% (missed)
     - tt
     - model
   * - Model RMS error after trim, stretch
     - as above, crest factor 10
     - +-5%
     - -85.65% (missed)
     - tt
     - model
   * - Model against transistors
     - 1 nA-RMS sine, 1 kHz, same code
     - +-2%
     - -1.49%
     - tt
     - model

4 Typical curves
================

The curves are drawn by ``python3 -m oloid_rms.plots`` (``make plots``) from
the run folders of ``make curves`` and of the clean-clone CI run, both on
revision 42d8e52. All three come from the extracted core at tt.

The DC transfer after trim (code 32) is shown in the following figure. Each
point is an operating point started from the one below it.

.. image:: transfer.png

The output after the input step of the settling row (section 3), and after
a 1 ms supply ramp with 1 nA applied, is shown in the following figure.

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
mismatch samples drift from the nominal part by at most 0.59% at ss_cold and
0.88% at ff_hot (accuracy command of the sign-off run). Thirty trimmed
samples read -0.97 to +0.37% at ss_cold and +0.01 to +2.41% at ff_hot by
DC (long records document).

6 Application notes
===================

6.1 Source impedance
--------------------

The specified source is a current source with 1 GOhm and 0.5 pF in
parallel, returned to VREF. The rectifier holds IIN within about 6 mV of
VREF at 1 nA and 48 mV at 10 nA, so the source's resistance takes about
0.6% and 0.4% of the signal, which the trim removes at 1 nA. A lower source
resistance takes a larger share and lowers the gain. Return the source to
VREF, never to VSS, because VREF sits near 0.46 V. Pulses shorter than
about 250 us at 1 nA RMS (crest factor 2 and above) read low, because the
rectifier's matched diodes must charge from their rest current at each
onset (section 7).

6.2 Output load
---------------

IOUT sources the RMS current into a load held between 0.2 V and VDD - 0.6 V.
Every figure of this datasheet is taken with the pin held at 0.6 V by a
voltage source. A resistive load must keep the pin within that window
over the whole output range (100 MOhm gives 0.1 to 1 V from 1 to 10 nA, so
its low end falls below 0.2 V), so a current-input stage or a load held at a
fixed voltage serves the full range better. The loop obeys
tau d(IOUT^2)/dt = 2 (Iin^2 - IOUT^2) with the filter's time constant tau
(about 12 ms). A reading taken 40 ms after the input rises is settled to
1%. A fall settles more slowly. The excess of the squared output over the
squared input decays with tau/2, but after a tenfold fall it starts at 99
times the squared input, and a fall from 10 nA to 1 nA is not settled to 1%
within 40 ms.

6.3 Supply and bias
-------------------

The macro runs from 1.62 to 1.98 V and needs a 5 nA reference current into
IBIAS from a source of at least 100 GOhm. A 50 mVpp supply ripple at 1 MHz
from neighbouring standard cells moves the squarer current by up to 1.51%
over the sign-off corners (at ss_cold, section 3).
The start-up circuit holds the averaging capacitor until the bias is up,
so the output settles within 40 ms of a 1 ms supply ramp. During the ramp
the output spikes to about ten times its final value near 3 ms (section 4),
so a reading must wait for the start-up time.

7 Rows still open
=================

The rows below are not met yet and stand in signoff/pending with their
figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Cause
   * - Model, crest factors 2, 3 and 4
     - -19.06%, -38.14%, -56.13% at tt
     - each short pulse is smeared while the abs path's matched diode nodes
       charge from their rest current (design failure note 20); the
       transistors read -9.4% and -41.1% at crest factors 2 and 4

The project's own targets that are not met yet (the rectifier's reversal
within 15 us, the loops' current, the gain spread of 4% sigma and the
table of each block's share of it) are listed there as well.
