* oloid-rms supply ripple: squarer current under a 50 mVpp 1 MHz square on VDD
* The core is wired as in the top, with a 0 V probe between ISQ_SQ and ISQ_LPF.

* ---------------------------------------------------------------------------
* Supply with ripple, reference and trim code 32
* ---------------------------------------------------------------------------
* The transient steps between VDD - 25 mV and VDD + 25 mV with 1 ns edges.
* It starts from VDD itself, because the transient's operating point takes a
* source's value at time zero, and the shift is referred to the DC output at
* VDD.
VDD   vdd 0 dc {vdd} pwl(0 {vdd} 1n {vdd + 0.025} 500n {vdd + 0.025} 501n {vdd - 0.025} 1000n {vdd - 0.025} 1001n {vdd + 0.025}) r=1n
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
XCORE  vdd 0 iin iin vref vref isq_sq isq_lpf cap iout t5 t4 t3 t2 t1 t0
+      ibrect ibvref ibsq iblpf vcn vcp hold ibtrim core
VPROBE isq_lpf isq_sq 0
XBIAS  vdd 0 ibias ibrect ibvref ibsq iblpf vcn vcp hold ibtrim bias
XCAVG  cap 0 cavg
XCREF  vref 0 cref

CWIIN   iin    0 100f
CWVREF  vref   0 100f
CWCAP   cap    0 30f
CWIOUT  iout   0 50f
CWBR    ibrect 0 20f
CWBV    ibvref 0 20f
CWBS    ibsq   0 20f
CWBL    iblpf  0 20f
CWVCN   vcn    0 40f
CWVCP   vcp    0 40f
CWHOLD  hold   0 20f
CWBT    ibtrim 0 20f

* ---------------------------------------------------------------------------
* Charge integrator
* ---------------------------------------------------------------------------
* The probe current carries the edge charge of the ISQ node, about 1 fC in
* 1 ns spikes of 1 uA. An average over the printed points counts those
* spikes by the first-order steps that follow each breakpoint and read
* -10% or +0.1% by the step limit alone. A capacitor charged by the probe
* current, less its DC value, is integrated by the same rule as the node,
* so the edge charge cancels over whole periods. The charge that the leak
* resistor takes is integrated and added back, so the leak only has to keep
* the operating point of qint near zero. With 1 TOhm, qint sat 1.24 V off
* zero at ss_cold, and its 1.24 pA leak biased the shift by 0.12% of ISQ.
FINT  0    qint VPROBE 1
ISUB  qint 0    dc 0
CINT  qint 0    1p
RINT  qint 0    1G

.control
set num_threads=1

* each polarity: settled DC, then 100 periods of ripple
op
let isq_pos = i(vprobe)
set isq_pos = "$&isq_pos"
alter isub dc = $isq_pos
tran 2n 100u 0 10n
meas tran q0_pos find v(qint) at=0
meas tran q1_pos find v(qint) at=100u
meas tran leak_pos integ v(qint) from=0 to=100u
let shift_pos = 100 * ((q1_pos - q0_pos) * 1p + leak_pos / 1G) / 100u / $isq_pos
echo "shift_pos_pct = $&shift_pos"
set shift_pos = "$&shift_pos"

alter idc dc=-1n
alter isub dc = 0
op
let isq_neg = i(vprobe)
set isq_neg = "$&isq_neg"
alter isub dc = $isq_neg
tran 2n 100u 0 10n
meas tran q0_neg find v(qint) at=0
meas tran q1_neg find v(qint) at=100u
meas tran leak_neg integ v(qint) from=0 to=100u
let shift_neg = 100 * ((q1_neg - q0_neg) * 1p + leak_neg / 1G) / 100u / $isq_neg
echo "shift_neg_pct = $&shift_neg"

* the signed shift of larger magnitude
if abs(shift_neg) > abs($shift_pos)
  let shift = shift_neg
else
  let shift = $shift_pos
end
echo "isq_shift_pct = $&shift"
.endc
.end
