.. ---------------------------------------------------------------------------
.. crossings.rst   block benches at the crossings of the ranges
.. ---------------------------------------------------------------------------

==========================
oloid-rms range crossings
==========================

1 Runs
======

Each block's shortest bench was run once on the schematic at the crossings
that the specification's ranges allow, besides the three sign-off corners.
The corners are written in ``benches/crossings.toml`` and the runs are made
by ``make crossings``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.62 V
     - 0 C
     - high
   * - ff_hot_low
     - ff
     - 1.62 V
     - 70 C
     - low
   * - ss_cold_passive_low
     - ss
     - 1.62 V
     - 0 C
     - low
   * - ff_hot_passive_high
     - ff
     - 1.98 V
     - 70 C
     - high

2 Results
=========

The figures of each bench at the four corners are given in the following
table, in the order of the corners above. The rectifier, input node, filter
and bias rows come from ``make crossings``; the squarer row was run again
with ``signoff sim benches/crossings.toml squarer`` after its IFB pair went
back to W=14 L=2, and the trim row with ``signoff sim
benches/crossings.toml trim``.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Figures
     - Finding
   * - ``rectifier_dc``: abs(Iin) error at 10 nA, quiescent current
     - 1.16%, 0.14%, 1.16%, 0.20% over abs(Iin); Iq 1.1, 3.2, 1.1, 3.2 pA
     - works; the 10 nA excess of 116 pA at ss is a level error the trim
       does not remove
   * - ``input_node``: source's share at a 1 nA sine, DC share at 1 nA
     - -2.44%, -1.36%, -3.21%, -0.89%; 0.023%, 0.029%, 0.023%, 0.025%
     - works; the 1 kHz share misses its 0.2% target everywhere (listed
       as input_node_share)
   * - ``squarer``: worst error over the bench's points, node margin
     - -1.34%, +1.84%, -1.34%, +1.73%; 373, 247, 373, 255 mV
     - works; the (4, 1) and (0.3, 1) nA points miss 0.3%
   * - ``lpf``: DC error at 0.3, 1, 10 and 30 nA, tau
     - ss: +0.88, +0.40, -0.57, -1.37%, 11.9 ms; ff 1.62 V: +4.04, +3.12,
       +2.26, +4.54%, 12.1 ms; ss with low passives: as ss, 9.4 ms; ff
       with high passives: +1.63, +0.77, +0.21, +3.63%, 15.2 ms
     - works; at ff and 1.62 V the filter reads 2 to 4.5% high, which the
       trim removes at 1 nA but not its level dependence
   * - ``bias``: output error, hold release
     - 0.17%, no figure, 0.17%, 0.21%; hold released at 1423, none, 1168,
       1364 us
     - at ff_hot_low the hold line never crosses 0.9 V, so the start-up
       clamp's release is not shown there (listed under crossings)
   * - ``trim``: g32 at 1 and 10 nA, DNL, off-branch leakage, diode VSD
     - 1.0051 and 1.0048, 0.017 LSB, 4e-8%, 231 mV; 1.0129 and 1.0061,
       0.062 LSB, 3.3e-4%, 173 mV; as ss; 1.0101 and 1.0063, 0.19 LSB,
       3.4e-4%, 113 mV
     - works; at ff the gain moves 0.4 to 0.7% from 1 to 10 nA, against
       0.2% at tt, and the diode keeps only 113 mV at 1.98 V 70 C

Nothing was mended from these runs in this revision. The open cases stand in
signoff/pending under crossings and input_node_share.
