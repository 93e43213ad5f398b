.. ---------------------------------------------------------------------------
.. headroom.rst   branch table of both conveyors at 1.62 V and 0 C
.. ---------------------------------------------------------------------------

===========================
oloid-rms conveyor headroom
===========================

1 Input window and trip point
=============================

The rectifier holds IIN at the trip point of its inverter amplifier, so the
trip point must lie where both matched diodes still leave their copies and
cascodes in saturation. The IIN window runs from the matched nfet diode's
VGS plus 100 mV up to VDD less the matched pfet diode's VSG and 100 mV, both
diodes taken at the 17.3 nA peak of the 10 nA triangle. The trip point is
the voltage of the replica nfet XRIN in the rails cell, which every inverter
on the rail shares. The following table gives the window and the trip point
at the three sign-off corners, read from the ``branches`` bench of the
review configuration on the schematic (``signoff sim benches/review.toml
branches --corner ss_cold``, and likewise at tt and ff_hot).

.. list-table::
   :header-rows: 1

   * - Corner
     - XDN VGS at 17.3 nA
     - XDP VSG at 17.3 nA
     - IIN window
     - Trip point VT
   * - ss_cold (1.62 V, 0 C)
     - 395 mV
     - 823 mV
     - 0.495 to 0.697 V
     - 0.512 V
   * - tt (1.8 V, 27 C)
     - 341 mV
     - 752 mV
     - 0.441 to 0.948 V
     - 0.456 V
   * - ff_hot (1.98 V, 70 C)
     - 265 mV
     - 651 mV
     - 0.365 to 1.229 V
     - 0.390 V

The trip point lies inside the window at every corner, 17 mV above its
lower edge at ss_cold. It sits near the lower edge because both the trip
point and the nfet diode follow the nfet threshold, while the upper edge
moves with the supply.

The plan puts the inverters' lower rail 0.1 to 0.15 V above VSS. The
nfets' sources are on VSS instead. A rail that is stiff at DC needs either
a servo of its own or a resistor of several MOhm at these currents, and the
trip point is already inside the window with the nfets on VSS, so the
lower rail was left out. The upper rail VH is servoed (rails cell), because
it sets the inverter current.

2 Branch table
==============

Every transistor of the rails cell and of both conveyors was solved at DC
inputs of +1, -1, +17.3 and -17.3 nA at ss_cold, and each device's row
below is the input at which it has the least margin VDS - VDSsat among the
inputs where it conducts (the ``case`` column: p1 is +1 nA, m17 is
-17.3 nA). Units of equal figures are merged into one row. Voltages are
magnitudes in mV and currents in nA.

.. list-table::
   :header-rows: 1

   * - Block
     - Device
     - Case
     - VGS
     - VDS
     - VDSsat
     - Margin
     - Current
   * - rails
     - XBA1-2
     - p1
     - 475
     - 475
     - 38
     - 438
     - 2.5
   * - rails
     - XBB1-2
     - p1
     - 475
     - 475
     - 38
     - 438
     - 2.5
   * - rails
     - XGN1
     - p1
     - 385
     - 385
     - 39
     - 346
     - 1.46
   * - rails
     - XGN2
     - p1
     - 456
     - 456
     - 40
     - 416
     - 1.46
   * - rails
     - XHF
     - m1
     - 992
     - 218
     - 43
     - 176
     - 37.6
   * - rails
     - XIR2
     - p1
     - 883
     - 267
     - 56
     - 211
     - 1.46
   * - rails
     - XPB
     - p1
     - 883
     - 883
     - 42
     - 841
     - 2.6
   * - rails
     - XRIN
     - p1
     - 512
     - 512
     - 40
     - 472
     - 3.78
   * - rails
     - XRIP
     - p17
     - 890
     - 763
     - 41
     - 722
     - 6.35
   * - rails
     - XS3
     - p1
     - 475
     - 737
     - 38
     - 700
     - 2.6
   * - rails
     - XTB
     - p1
     - 883
     - 1108
     - 39
     - 1069
     - 2.33
   * - rails
     - XXS
     - m1
     - 475
     - 628
     - 37
     - 591
     - 6.34
   * - rectifier
     - XDN
     - p1
     - 298
     - 298
     - 36
     - 261
     - 0.995
   * - rectifier
     - XDNR
     - p1
     - 321
     - 321
     - 36
     - 285
     - 2
   * - rectifier
     - XDP
     - m17
     - 823
     - 128
     - 37
     - 90
     - 17.3
   * - rectifier
     - XDPC
     - m1
     - 721
     - 504
     - 41
     - 464
     - 0.995
   * - rectifier
     - XINA-B
     - p17
     - 574
     - 671
     - 50
     - 621
     - 30.9
   * - rectifier
     - XIPA-B
     - m17
     - 894
     - 309
     - 40
     - 269
     - 9.56
   * - rectifier
     - XMK
     - p17
     - 642
     - 179
     - 51
     - 128
     - 17.2
   * - rectifier
     - XMSA-B
     - m17
     - 584
     - 289
     - 40
     - 249
     - 8.63
   * - rectifier
     - XNDA-D
     - p1
     - 490
     - 490
     - 45
     - 445
     - 0.499
   * - rectifier
     - XNF
     - p1
     - 298
     - 302
     - 36
     - 265
     - 0.996
   * - rectifier
     - XNFC
     - p17
     - 640
     - 399
     - 51
     - 349
     - 17.2
   * - rectifier
     - XPA1
     - m17
     - 823
     - 126
     - 37
     - 89
     - 17.3
   * - rectifier
     - XPA1C
     - m17
     - 806
     - 400
     - 41
     - 360
     - 17.3
   * - rectifier
     - XPA2
     - m17
     - 823
     - 127
     - 37
     - 89
     - 17.3
   * - rectifier
     - XPA2C
     - m17
     - 805
     - 467
     - 41
     - 427
     - 17.3
   * - rectifier
     - XPCA-B
     - p17
     - 794
     - 583
     - 42
     - 541
     - 18.1
   * - rectifier
     - XPDA-C
     - p1
     - 646
     - 646
     - 40
     - 605
     - 0.95
   * - rectifier
     - XQ
     - p17
     - 682
     - 155
     - 42
     - 114
     - 57.7
   * - rectifier
     - XRFA-C
     - m1
     - 485
     - 485
     - 39
     - 445
     - 0.414
   * - vref
     - XDN
     - p1
     - 69
     - 69
     - 36
     - 33
     - 0.00105
   * - vref
     - XDNR
     - p1
     - 88
     - 88
     - 36
     - 52
     - 0.0019
   * - vref
     - XINA-B
     - m17
     - 550
     - 694
     - 45
     - 649
     - 17.3
   * - vref
     - XIPA-B
     - p17
     - 896
     - 340
     - 40
     - 299
     - 10.1
   * - vref
     - XMK
     - m17
     - 658
     - 144
     - 53
     - 90
     - 23.6
   * - vref
     - XMSA-B
     - p1
     - 465
     - 1104
     - 39
     - 1064
     - 0.265
   * - vref
     - XNDA-D
     - m1
     - 526
     - 526
     - 45
     - 481
     - 1.14
   * - vref
     - XPCA-B
     - m17
     - 812
     - 556
     - 43
     - 514
     - 25.1
   * - vref
     - XPD
     - m1
     - 683
     - 683
     - 41
     - 643
     - 2.24
   * - vref
     - XQ
     - m17
     - 660
     - 114
     - 41
     - 73
     - 27
   * - vref
     - XRFA-B
     - p1
     - 465
     - 465
     - 39
     - 426
     - 0.233

The least margins are 89 to 90 mV on the matched pfet diode's copies
XPA1 and XPA2 at -17.3 nA, 114 mV on the rectifier's common-gate device XQ
and 128 mV on its sink XMK at +17.3 nA, and 73 mV on the VREF buffer's XQ
and 90 mV on its sink at -17.3 nA. The VREF buffer's XDN and XDNR rows
are taken at +1 nA, where its sink is idle and they carry about 1 to 2 pA.
When its sink conducts they are diodes with 289 mV (XDN, 2.2 nA) and
370 mV (XDN, 23.6 nA) of VDS above VDSsat.
