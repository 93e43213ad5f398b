.. ---------------------------------------------------------------------------
.. records.rst   long records on the model and on trimmed samples
.. ---------------------------------------------------------------------------

==========================
oloid-rms long records
==========================

1 Linearity after trim on the model
===================================

The model is fitted to the extracted core at each corner by the model
bench, trimmed with the code that the production trim picks on the
transistors at 27 C and 1.8 V (32 at every corner), and then driven with
sines and squares from 100 pA to 30 nA RMS at 1 kHz. Each figure is the
mean output from 20 to 30 ms against the input's RMS value. The following
table gives the errors in percent, from ``make records`` (``signoff sim
benches/records.toml model --corner tt,ss_cold,ff_hot``) on revision
cae0b33.

.. list-table::
   :header-rows: 1

   * - Level
     - Sine tt
     - Sine ss_cold
     - Sine ff_hot
     - Square tt
     - Square ss_cold
     - Square ff_hot
   * - 100 pA
     - +2.62
     - +8.47
     - +41.14
     - +8.73
     - +13.89
     - +42.81
   * - 300 pA
     - -6.09
     - -4.73
     - +0.45
     - +0.88
     - +1.92
     - +5.74
   * - 1 nA
     - -2.11
     - -1.75
     - -1.76
     - +0.04
     - +0.05
     - +0.84
   * - 3 nA
     - +0.84
     - +0.60
     - +1.34
     - -0.14
     - -0.41
     - +0.48
   * - 10 nA
     - +0.91
     - +0.54
     - +1.65
     - -0.40
     - -0.71
     - +0.30
   * - 30 nA
     - +0.63
     - +0.28
     - +1.45
     - -0.51
     - -0.80
     - +0.27

From 1 to 30 nA the model stays within 2.2% on both waveforms at every
corner. Below 1 nA the floor of the matched copies (i_floor, 27 pA at tt
and 92 pA at ff_hot) and the diodes' lag at the sine's crossings take
over, and at 100 pA the ff_hot floor alone reads about 40% high. The
model's sine figures lie below the transistors' by its agreement figure
(-1.49% at tt, -1.34% at ss_cold, -0.45% at ff_hot at 1 nA).

2 Crest factor on the model
===========================

The same fitted models were driven with bipolar 1 nA-RMS pulse trains of a
2 ms period (+A for T / (2 CF^2), zero, -A for as long, zero, 1 us edges),
mean output from 50 to 70 ms. The following table gives the errors in
percent from the same run.

.. list-table::
   :header-rows: 1

   * - Crest factor
     - tt
     - ss_cold
     - ff_hot
   * - 1
     - +0.95
     - +0.87
     - +1.81
   * - 2
     - -19.06
     - -17.39
     - -16.88
   * - 3
     - -38.14
     - -34.80
     - -35.34
   * - 4
     - -56.13
     - -52.33
     - -51.81
   * - 5
     - -68.24
     - -65.19
     - -62.65
   * - 6
     - -75.29
     - -73.02
     - -69.11
   * - 7
     - -79.54
     - -77.75
     - -73.11
   * - 8
     - -82.30
     - -80.80
     - -75.77
   * - 9
     - -84.23
     - -82.89
     - -77.65
   * - 10
     - -85.65
     - -84.40
     - -79.04

Every pulse shorter than about 250 us (crest factor 2 and above) is smeared
by the abs path's diode nodes, which must charge from their rest current at
each onset (design failure note 20). The model overstates the loss: the
transistors read -9.4% at crest factor 2 and -41.1% at crest factor 4 at tt
on the schematic.

3 Trimmed mismatch samples
==========================

Thirty fixed-seed mismatch samples of the extracted core (seeds 1 to 30)
were each trimmed by the production trim at 27 C and 1.8 V, and their gain
with the chosen code was then measured by DC (+-1 nA) at the corner. The
following table gives the distribution of the after-trim error, from
``make records`` (``signoff sim benches/records.toml trimmed --corner
ss_cold,ff_hot``) on revision c48cebd.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - Least
     - Largest
   * - ss_cold
     - -0.20%
     - 0.34%
     - -0.97%
     - +0.37%
   * - ff_hot
     - +1.01%
     - 0.53%
     - +0.01%
     - +2.41%

The chosen codes span 20 to 45. The ff_hot samples all read high, by the
mean drift from 27 C and 1.8 V to 70 C and 1.98 V, and the largest reaches
+2.41% at DC. The waveform errors of the accuracy rows add to this.
