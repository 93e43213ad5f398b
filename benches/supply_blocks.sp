* oloid-rms supply ripple on one block's supply at a time, 1 nA DC
* The leaf blocks are wired as in the core, each from its own supply source.

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* A block's ripple is switched on by its parameter, one block at a time.
.param arect=0 avref=0 asq=0 alpf=0 aout=0 atrim=0 abias=0
VRECT vrect 0 dc {vdd} pulse({vdd - 0.025 * arect} {vdd + 0.025 * arect} 0 1n 1n 499n 1u)
VVREF vvref 0 dc {vdd} pulse({vdd - 0.025 * avref} {vdd + 0.025 * avref} 0 1n 1n 499n 1u)
VSQ   vsq   0 dc {vdd} pulse({vdd - 0.025 * asq}   {vdd + 0.025 * asq}   0 1n 1n 499n 1u)
VLPF  vlpf  0 dc {vdd} pulse({vdd - 0.025 * alpf}  {vdd + 0.025 * alpf}  0 1n 1n 499n 1u)
VOM   vout  0 dc {vdd} pulse({vdd - 0.025 * aout}  {vdd + 0.025 * aout}  0 1n 1n 499n 1u)
VTRIM vtrim 0 dc {vdd} pulse({vdd - 0.025 * atrim} {vdd + 0.025 * atrim} 0 1n 1n 499n 1u)
VBIAS vbias 0 dc {vdd} pulse({vdd - 0.025 * abias} {vdd + 0.025 * abias} 0 1n 1n 499n 1u)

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
XRECT  vrect 0 iin iin abs1 abs2 ibrect vcn vcp rectifier
XVREF  vvref 0 vref vref ibvref vcn vcp vref
XSQ    vsq   0 abs1 abs2 ifb isq_sq ibsq vcn vcp squarer
VPROBE isq_lpf isq_sq 0
XLPF   vlpf  0 isq_lpf ifilt cap iblpf vcn vcp hold lpf
XCAVG  cap   0 cavg
XOUT   vout  0 ifilt ifb irep vcp outmirror
XTRIM  vtrim 0 irep iout t5 t4 t3 t2 t1 t0 vcn vcp ibtrim trim
XBIAS  vbias 0 ibias ibrect ibvref ibsq iblpf vcn vcp hold ibtrim bias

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
RINT  qint 0    1T

.control
set num_threads=1

foreach block rect vref sq lpf out trim bias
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
  let shift = 100 * (q1 - q0) * 1p / 100u / $isq
  echo "shift_{$block}_pct = $&shift"
  alterparam a$block = 0
end
.endc
.end
