rectifier and VREF buffer DC sweep
* ---------------------------------------------------------------------------
* rectifier_dc.sp   rectifier transfer and IIN level over the input range
* ---------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/rails.spice
.include ../cells/rectifier.spice
.include ../cells/vref.spice
.include ../cells/cref.spice
.option abstol=1e-15 gmin=1e-15

* supply and cascode line
VDD  vdd 0 {vdd}
VCP  vcp 0 {vdd-0.8}

* IBRECT and IBVREF into the rails, 100 GOhm each
IBR  vdd ibr 5n
RBR  vdd ibr 100G
IBV  vdd ibv 5n
RBV  vdd ibv 100G
XRL  vdd 0 ibr ibv vh vt vbn rails

* input source returned to VREF, plus IIN wiring
IIN  vref nin 0
VIM  nin iin 0
RIN  vref iin 1G
CIN  vref iin 0.5p
CWI  iin 0 0.1p
CWV  vref 0 0.1p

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
dc IIN -17.3n 17.3n 0.1n

* IIN level against VREF
let offset = abs(v(iin) - v(vref)) * 1e3
meas dc dc_offset_mv max offset

* transfer error where abs(Iin) lies between 0.3 and 17.3 nA
let iin_abs = abs(i(vim))
let inside = iin_abs gt 0.29e-9
let denom = iin_abs + 1e-12
let err1 = 100 * inside * abs(i(va1) - iin_abs) / denom
let err2 = 100 * inside * abs(i(va2) - iin_abs) / denom
meas dc abs_err_pct max err1
meas dc abs2_err_pct max err2
let inside1 = iin_abs gt 0.99e-9
let err1n = err1 * inside1
meas dc abs_err_1n_pct max err1n

* quiescent output and levels at zero input
meas dc abs_at_zero find i(va1) when i(vim) = 0
meas dc iin_level_v find v(iin) when i(vim) = 0
let iq_pa = abs_at_zero * 1e12 / 2
echo "iq_pa = $&iq_pa"

* abs(Iin) against Iin
* Excess of the ABS1 copy over abs(Iin), and the share of Iin that the
* force port does not carry, at six DC points.
foreach sign 1 -1
  if $sign = 1
    set side = p
  else
    set side = m
  end
  foreach pa 300 1000 10000
    let level = $sign * $pa * 1e-12
    alter IIN dc = $&level
    op
    let excess = (i(va1) - abs(i(vim))) * 1e12
    let lost = (i(vim) - i(vfm)) * 1e12
    echo "abs_excess_{$side}{$pa}_pa = $&excess"
    echo "force_lost_{$side}{$pa}_pa = $&lost"
  end
end
.endc
.end
