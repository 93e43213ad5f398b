* oloid-rms drawn core: mean output at +-1 nA DC, code 32
* ---------------------------------------------------------------------------
* core_dc.sp   DC gain of the core alone, fed as the splitter feeds it
* ---------------------------------------------------------------------------
.include ../cells/core.spice
.include ../cells/cavg.spice

VDD   vdd 0 {vdd}

* bias currents and cascode lines at the splitter's nominal values
IBR   vdd ibrect 5n
RBR   vdd ibrect 100G
IBV   vdd ibvref 5n
RBV   vdd ibvref 100G
IBS   vdd ibsq   1.25n
RBS   vdd ibsq   100G
IBL   vdd iblpf  0.625n
RBL   vdd iblpf  100G
IBT   vdd ibtrim 2.5n
RBT   vdd ibtrim 100G
VCN   vcn 0 0.65
VCP   vcp 0 {vdd-0.88}

* start-up hold released
VHOLD hold 0 0

* code 32
VT5   t5 0 {vdd}
VT4   t4 0 0
VT3   t3 0 0
VT2   t2 0 0
VT1   t1 0 0
VT0   t0 0 0

* input source returned to VREF
IDC   vref iin dc 1n
RSRC  iin vref 1G
CSRC  iin vref 0.5p

* the top joins the loop-break pairs
XDUT  vdd 0 iin iin vref vref isq isq cap iout t5 t4 t3 t2 t1 t0
+     ibrect ibvref ibsq iblpf vcn vcp hold ibtrim core
XCAVG cap 0 cavg
VOUT  iout 0 0.6

.control
set num_threads=1
op
let iout_pos = i(vout)
alter idc dc=-1n
op
let iout_dc = (op1.iout_pos + i(vout)) / 2
let err = 100 * (iout_dc / 1n - 1)
echo "err_pct = $&err"
.endc
.end
