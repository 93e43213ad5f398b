* oloid-rms supply ripple on one block's supply at a time, 1 nA DC
* The leaf blocks are wired as in the core, each from its own supply source.
.include ../cells/rails.spice
.include ../cells/rectifier.spice
.include ../cells/vref.spice
.include ../cells/squarer.spice
.include ../cells/lpf.spice
.include ../cells/outmirror.spice
.include ../cells/trim.spice
.include ../cells/bias.spice
.include ../cells/cavg.spice
.include ../cells/cref.spice

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* A block's ripple is switched on by its parameter, one block at a time.
* Each ripple starts from VDD itself, because the transient's operating point
* takes a source's value at time zero.
.param arails=0 arect=0 avref=0 asq=0 alpf=0 aout=0 atrim=0 abias=0
VRAILS vrails 0 dc {vdd} pwl(0 {vdd} 1n {vdd + 0.025 * arails} 500n {vdd + 0.025 * arails} 501n {vdd - 0.025 * arails} 1000n {vdd - 0.025 * arails} 1001n {vdd + 0.025 * arails}) r=1n
VRECT vrect 0 dc {vdd} pwl(0 {vdd} 1n {vdd + 0.025 * arect} 500n {vdd + 0.025 * arect} 501n {vdd - 0.025 * arect} 1000n {vdd - 0.025 * arect} 1001n {vdd + 0.025 * arect}) r=1n
VVREF vvref 0 dc {vdd} pwl(0 {vdd} 1n {vdd + 0.025 * avref} 500n {vdd + 0.025 * avref} 501n {vdd - 0.025 * avref} 1000n {vdd - 0.025 * avref} 1001n {vdd + 0.025 * avref}) r=1n
VSQ vsq 0 dc {vdd} pwl(0 {vdd} 1n {vdd + 0.025 * asq} 500n {vdd + 0.025 * asq} 501n {vdd - 0.025 * asq} 1000n {vdd - 0.025 * asq} 1001n {vdd + 0.025 * asq}) r=1n
VLPF vlpf 0 dc {vdd} pwl(0 {vdd} 1n {vdd + 0.025 * alpf} 500n {vdd + 0.025 * alpf} 501n {vdd - 0.025 * alpf} 1000n {vdd - 0.025 * alpf} 1001n {vdd + 0.025 * alpf}) r=1n
VOM vout 0 dc {vdd} pwl(0 {vdd} 1n {vdd + 0.025 * aout} 500n {vdd + 0.025 * aout} 501n {vdd - 0.025 * aout} 1000n {vdd - 0.025 * aout} 1001n {vdd + 0.025 * aout}) r=1n
VTRIM vtrim 0 dc {vdd} pwl(0 {vdd} 1n {vdd + 0.025 * atrim} 500n {vdd + 0.025 * atrim} 501n {vdd - 0.025 * atrim} 1000n {vdd - 0.025 * atrim} 1001n {vdd + 0.025 * atrim}) r=1n
VBIAS vbias 0 dc {vdd} pwl(0 {vdd} 1n {vdd + 0.025 * abias} 500n {vdd + 0.025 * abias} 501n {vdd - 0.025 * abias} 1000n {vdd - 0.025 * abias} 1001n {vdd + 0.025 * abias}) r=1n

* reference and trim code 32
IBIAS vbias ibias 5n
RBIAS vbias ibias 100G
VT5 t5 0 {vdd}
VT4 t4 0 0
VT3 t3 0 0
VT2 t2 0 0
VT1 t1 0 0
VT0 t0 0 0

IDC  vref iin dc 1n
RSRC iin vref 1G
CSRC iin vref 0.5p
VLOAD iout 0 0.6

* ---------------------------------------------------------------------------
* Converter, as in the core and the top
* ---------------------------------------------------------------------------
XRAILS vrails 0 ibrect ibvref vh vt vbn rails
XRECT  vrect  0 iin iin abs1 abs2 vref vh vbn vcp rectifier
XVREF  vvref  0 vref vref vh vbn vref
XSQ    vsq    0 abs1 abs2 ifb isq_sq ibsq vcn vcp squarer
VPROBE isq_lpf isq_sq 0
XLPF   vlpf   0 isq_lpf ifilt cap iblpf vcn vcp hold lpf
XCAVG  cap    0 cavg
XOUT   vout   0 ifilt ifb irep vcp outmirror
XTRIM  vtrim  0 irep iout t5 t4 t3 t2 t1 t0 vcn vcp ibtrim trim
XBIAS  vbias  0 ibias ibrect ibvref ibsq iblpf vcn vcp hold ibtrim bias
XCREF  vref   0 cref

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
CWHOLD  hold   0 20f
CWBT    ibtrim 0 20f

* ---------------------------------------------------------------------------
* Charge integrator of the probe current, as in supply.sp
* ---------------------------------------------------------------------------
FINT  0    qint VPROBE 1
ISUB  qint 0    dc 0
CINT  qint 0    1p
RINT  qint 0    1G

.control
set num_threads=1

foreach block rails rect vref sq lpf out trim bias
  alterparam a$block = 1
  reset
  alter isub dc = 0
  op
  let isq = i(vprobe)
  set isq = "$&isq"
  alter isub dc = $isq
  tran 2n 100u 0 10n
  meas tran q0 find v(qint) at=0
  meas tran q1 find v(qint) at=100u
  meas tran leak integ v(qint) from=0 to=100u
  let shift = 100 * ((q1 - q0) * 1p + leak / 1G) / 100u / $isq
  echo "shift_{$block}_pct = $&shift"
  alterparam a$block = 0
end
.endc
.end
