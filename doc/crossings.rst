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
table, in the order of the corners above. All come from one ``make
crossings`` on the schematic of the rebuilt conveyors and of the splitter
with the hold released after its start-up kick.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Figures
     - Finding
   * - ``rectifier_dc``: abs(Iin) error at 10 nA, quiescent current
     - 1.87%, 0.57%, 1.87%, 0.82% over abs(Iin); Iq 16.8, 11.6, 16.8,
       13.2 pA
     - works; at ss the copies read 70 to 78 pA high at +-10 nA, a level
       error that the trim does not remove
   * - ``rectifier_step``: reversal and edge charge at a 1 nA square
     - 178, 149, 178, 146 us for the abs copy to come within 5% (loop 47,
       30, 48, 28 us); 1.57, 1.84, 1.57, 1.63% of a half period parked
     - the reversal misses its 15 us everywhere (listed as reversal); the
       edge charge is within 2.4%
   * - ``input_node``: V(IIN) - V(VREF) at +1, -1, +10 and -10 nA DC,
       change of the source's share from 1 to 10 nA (DC, sine)
     - ss: 5.2, -5.6, 44.2, -29.9 mV, 0.17%, 0.31%; ff 1.62 V: 6.4, -6.6,
       54.8, -36.1 mV, 0.20%, 0.32%; ss with low passives: as ss, 0.17%,
       0.32%; ff with high passives: 5.6, -5.8, 46.7, -32.0 mV, 0.17%,
       0.26%
     - works; at ff and 1.62 V the input node reaches 54.8 mV at +10 nA,
       over the 50 mV aimed at for the IIN port (cause not isolated)
   * - ``squarer``: worst error over the bench's points, node margin
     - -1.34%, +1.84%, -1.34%, +1.73%; 373, 247, 373, 255 mV
     - works; the (4, 1) and (0.3, 1) nA points miss 0.3%
   * - ``lpf``: DC error at 0.3, 1, 10 and 30 nA, tau
     - ss: +0.88, +0.40, -0.57, -1.37%, 11.9 ms; ff 1.62 V: +4.04, +3.12,
       +2.26, +4.54%, 12.1 ms; ss with low passives: as ss, 9.4 ms; ff
       with high passives: +1.63, +0.77, +0.21, +3.63%, 15.2 ms
     - works; at ff and 1.62 V the filter reads 2 to 4.5% high, which the
       trim removes at 1 nA but not its level dependence
   * - ``bias``: output error, hold release and margin over the outputs'
       settling
     - 0.17%, 0.17%, 0.17%, 0.21%; released at 1676, 1269, 1420, 1621 us,
       917, 654, 657, 518 us after the outputs settle within 1%
     - works after the hold was mended (design failure note 21); the
       release is measured at half the supply, and the crossings
       configuration keeps it as the row crossing_hold_margin (at least 0)
   * - ``trim``: g32 at 1 and 10 nA, DNL at the MSB, off-branch leakage
     - 1.0051 and 1.0048, 0.017 LSB, 4e-8%; 1.0129 and 1.0061, 0.062 LSB,
       3.3e-4%; as ss; 1.0101 and 1.0063, 0.19 LSB, 3.4e-4%
     - works; at ff and 1.62 V the gain moves 0.68% from 1 to 10 nA, from
       the output cascodes' junction leakage (design failure note 21.1)

No specification row is judged at these crossings. The filter and trim
shifts at ff and 1.62 V and the input node there are kept here as the
converter's behaviour at that crossing, and the reversal stands in
signoff/pending.
