rectifier reversal at square edges
* ---------------------------------------------------------------------------
* rectifier_step.sp   reversal time and parked charge at square edges
* ---------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/rails.spice
.include ../cells/rectifier.spice
.include ../cells/vref.spice
.include ../cells/cref.spice
.option abstol=1e-15 gmin=1e-15
.param amp = 1n

* supply and cascode line
VDD  vdd 0 {vdd}
VCP  vcp 0 {vdd-0.8}

* IBRECT and IBVREF into the rails, 100 GOhm each
IBR  vdd ibr 5n
RBR  vdd ibr 100G
IBV  vdd ibv 5n
RBV  vdd ibv 100G
XRL  vdd 0 ibr ibv vh vt vbn rails

* 1 kHz square with 1 us edges, starting from the operating point at +amp
IIN  vref nin dc 0 pwl(0 {amp} 250u {amp} 251u {-amp} 750u {-amp} 751u {amp} 1.25m {amp})
VIM  nin iin 0
RIN  vref iin 1G
CIN  vref iin 0.5p
CWI  iin 0 0.1p
CWV  vref 0 0.1p

* signed output current through the force port
VFM  iin force 0
XREC vdd 0 iin force abs1 abs2 vref vh vbn vcp rectifier
XREF vdd 0 vref vref vh vbn vref
XCR  vref 0 cref

* squarer input diodes, each behind a 0 V ammeter
VA1  abs1 da1 0
XDA1 da1 da1 0 0 sky130_fd_pr__nfet_01v8 W=14 L=4 ad=4.06 as=4.06 pd=28.58 ps=28.58
VA2  abs2 da2 0
XDA2 da2 da2 0 0 sky130_fd_pr__nfet_01v8 W=14 L=4 ad=4.06 as=4.06 pd=28.58 ps=28.58

.control
set num_threads=1
option noinit
save i(va1) i(vim) i(vfm) v(iin) v(vref)

* Reversal: time from the start of an edge until I(ABS1) stays within 5%
* of the final value, and the loop's own reversal, until the signed output
* current does. Parked charge: integral of Iin minus the signed output
* current up to the end of the ABS1 reversal, also given as a share of the
* 0.5 ms half period's charge. The worse of the two edges is kept.
* ABS1's charge in the half period after each edge is given against that
* of an ideal abs(Iin), because the sink's matched diode is slow to follow.
foreach level 1n 10n
  alterparam amp = $level
  reset
  tran 0.1u 1.25m 0 0.5u
  let ifinal = $level
  let dq = i(vim) - i(vfm)
  let outside = abs(i(va1) - ifinal) gt (0.05 * ifinal)
  meas tran tend1 when outside=0.5 fall=last from=250u to=450u
  meas tran tend2 when outside=0.5 fall=last from=750u to=950u
  let rev1 = (tend1 - 250u) * 1e6
  let rev2 = (tend2 - 750u) * 1e6
  let loop_out1 = abs(i(vfm) + ifinal) gt (0.05 * ifinal)
  let loop_out2 = abs(i(vfm) - ifinal) gt (0.05 * ifinal)
  meas tran lend1 when loop_out1=0.5 fall=last from=250u to=450u
  meas tran lend2 when loop_out2=0.5 fall=last from=750u to=950u
  let loop1 = (lend1 - 250u) * 1e6
  let loop2 = (lend2 - 750u) * 1e6
  meas tran q1 integ dq from=250u to=tend1
  meas tran q2 integ dq from=750u to=tend2
  meas tran qa1 integ i(va1) from=250u to=750u
  meas tran qa2 integ i(va1) from=750u to=1.25m
  let q1f = abs(q1) * 1e15
  let q2f = abs(q2) * 1e15
  let rev = rev1
  let park = q1f
  let loop = loop1
  if rev2 > rev1
    let rev = rev2
  end
  if q2f > q1f
    let park = q2f
  end
  if loop2 > loop1
    let loop = loop2
  end
  let park_pct = 100 * park * 1e-15 / ($level * 0.5m)
  let abs_neg_pct = 100 * (qa1 / ($level * 0.5m) - 1)
  let abs_pos_pct = 100 * (qa2 / ($level * 0.5m) - 1)
  meas tran vpk max v(iin) from=250u to=1m
  meas tran vmn min v(iin) from=250u to=1m
  let swing_mv = (vpk - vmn) * 1e3
  if $level eq 1n
    echo "reversal_1n_us = $&rev"
    echo "reversal_1n_down_us = $&rev1"
    echo "reversal_1n_up_us = $&rev2"
    echo "loop_reversal_1n_us = $&loop"
    echo "parked_1n_fc = $&park"
    echo "parked_1n_pct = $&park_pct"
    echo "abs_charge_neg_1n_pct = $&abs_neg_pct"
    echo "abs_charge_pos_1n_pct = $&abs_pos_pct"
    echo "iin_swing_1n_mv = $&swing_mv"
  else
    echo "reversal_10n_us = $&rev"
    echo "reversal_10n_down_us = $&rev1"
    echo "reversal_10n_up_us = $&rev2"
    echo "loop_reversal_10n_us = $&loop"
    echo "parked_10n_fc = $&park"
    echo "parked_10n_pct = $&park_pct"
    echo "abs_charge_neg_10n_pct = $&abs_neg_pct"
    echo "abs_charge_pos_10n_pct = $&abs_pos_pct"
    echo "iin_swing_10n_mv = $&swing_mv"
  end
  destroy all
end
.endc
.end
