* oloid-rms supply ripple: squarer current under a 50 mVpp 1 MHz square on VDD
* The leaf blocks are wired as in the top, with a 0 V probe in the ISQ line.

* ---------------------------------------------------------------------------
* Supply with ripple, reference and trim code 32
* ---------------------------------------------------------------------------
* The operating point takes the DC value; the transient then steps between
* VDD - 25 mV and VDD + 25 mV with 1 ns edges.
VDD   vdd 0 dc {vdd} pulse({vdd - 0.025} {vdd + 0.025} 0 1n 1n 499n 1u)
IBIAS vdd ibias 5n
RBIAS vdd ibias 100G
VT5 t5 0 {vdd}
VT4 t4 0 0
VT3 t3 0 0
VT2 t2 0 0
VT1 t1 0 0
VT0 t0 0 0

IDC  vref iin dc 1n
RSRC iin vref 1G
CSRC iin vref 0.5p
VOUT iout 0 0.6

* ---------------------------------------------------------------------------
* Converter, as in the top
* ---------------------------------------------------------------------------
XRECT  vdd 0 iin iin abs1 abs2 ibrect vcn vcp rectifier
XVREF  vdd 0 vref vref ibvref vcn vcp vref
XSQ    vdd 0 abs1 abs2 ifb isq_sq ibsq vcn vcp squarer
VPROBE isq_lpf isq_sq 0
XLPF   vdd 0 isq_lpf ifilt cap iblpf vcn vcp lpf
XCAVG  cap 0 cavg
XOUT   vdd 0 ifilt ifb irep vcp outmirror
XTRIM  vdd 0 irep iout t5 t4 t3 t2 t1 t0 vcn vcp trim
XBIAS  vdd 0 ibias ibrect ibvref ibsq iblpf vcn vcp bias

CWIIN   iin    0 100f
CWVREF  vref   0 100f
CWABS1  abs1   0 15f
CWABS2  abs2   0 15f
CWISQ   isq_sq 0 15f
CWIFB   ifb    0 15f
CWIFILT ifilt  0 15f
CWIREP  irep   0 20f
CWCAP   cap    0 30f
CWIOUT  iout   0 50f
CWBR    ibrect 0 20f
CWBV    ibvref 0 20f
CWBS    ibsq   0 20f
CWBL    iblpf  0 20f
CWVCN   vcn    0 40f
CWVCP   vcp    0 40f

.control
set num_threads=1

* each polarity: settled DC, then 100 periods of ripple
op
let isq_pos = i(vprobe)
tran 2n 100u 0 10n
meas tran ripple_pos avg i(vprobe) from=0 to=100u
let shift_pos = 100 * (ripple_pos / op1.isq_pos - 1)
echo "shift_pos_pct = $&shift_pos"

alter idc dc=-1n
op
let isq_neg = i(vprobe)
tran 2n 100u 0 10n
meas tran ripple_neg avg i(vprobe) from=0 to=100u
let shift_neg = 100 * (ripple_neg / op2.isq_neg - 1)
echo "shift_neg_pct = $&shift_neg"

* the signed shift of larger magnitude
if abs(shift_neg) > abs(tran1.shift_pos)
  let shift = shift_neg
else
  let shift = tran1.shift_pos
end
echo "isq_shift_pct = $&shift"
.endc
.end
