* oloid-rms sine against DC error split by block, 1 nA RMS at 1 kHz, code 32
* The core's blocks are wired as in the core, with an ammeter on each current
* that one block hands to the next.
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
* Supply, reference and trim code 32
* ---------------------------------------------------------------------------
VDD   vdd 0 {vdd}
IBIAS vdd ibias 5n
RBIAS vdd ibias 100G
VT5   t5 0 {vdd}
VT4   t4 0 0
VT3   t3 0 0
VT2   t2 0 0
VT1   t1 0 0
VT0   t0 0 0

* ---------------------------------------------------------------------------
* Input source, returned to VREF, as in the function bench
* ---------------------------------------------------------------------------
IDC   vref iin dc 0
ISIG  vref iin dc 0 sin(0 1.414214n 1k 0 0 45)
RSRC  iin vref 1G
CSRC  iin vref 0.5p
VLOAD iout 0 0.6

* ---------------------------------------------------------------------------
* Core, splitter and capacitors
* ---------------------------------------------------------------------------
XRAILS vdd 0 ibrect ibvref vh vt vbn rails
XRECT  vdd 0 iin iin abs1 abs2 vref vh vbn vcp rectifier
XVREF  vdd 0 vref vref vh vbn vref
XSQ    vdd 0 abs1_sq abs2_sq ifb_sq isq_sq ibsq vcn vcp squarer
XLPF   vdd 0 isq_lpf ifilt_lpf cap iblpf vcn vcp hold lpf
XOUT   vdd 0 ifilt_out ifb_out irep vcp outmirror
XTRIM  vdd 0 irep iout t5 t4 t3 t2 t1 t0 vcn vcp ibtrim trim
XBIAS  vdd 0 ibias ibrect ibvref ibsq iblpf vcn vcp hold ibtrim bias
XCAVG  cap 0 cavg
XCREF  vref 0 cref

* ammeters, each positive in the direction of the signal current
VABS1  abs1      abs1_sq   0
VABS2  abs2      abs2_sq   0
VSQ    isq_lpf   isq_sq    0
VFILT  ifilt_out ifilt_lpf 0
VFB    ifb_out   ifb_sq    0

* wire loads of the top and the core
CWIIN   iin       0 100f
CWVREF  vref      0 100f
CWABS1  abs1      0 15f
CWABS2  abs2      0 15f
CWISQ   isq_sq    0 15f
CWIFB   ifb_sq    0 15f
CWIFILT ifilt_out 0 15f
CWIREP  irep      0 20f
CWCAP   cap       0 30f
CWIOUT  iout      0 50f
CWBR    ibrect    0 20f
CWBV    ibvref    0 20f
CWBS    ibsq      0 20f
CWBL    iblpf     0 20f
CWVCN   vcn       0 40f
CWVCP   vcp       0 40f
CWHOLD  hold      0 20f
CWBT    ibtrim    0 20f

.options klu

.control
set num_threads=1
set wr_singlescale

* ---------------------------------------------------------------------------
* DC reference at +1 and -1 nA
* ---------------------------------------------------------------------------
* One row a polarity: the six currents in the order of the waveform file.
alter idc dc=1n
op
wrdata dc_pos.txt i(vabs1) i(vabs2) i(vsq) i(vfilt) i(vfb) i(vload)
alter idc dc=-1n
op
wrdata dc_neg.txt i(vabs1) i(vabs2) i(vsq) i(vfilt) i(vfb) i(vload)
alter idc dc=0

* ---------------------------------------------------------------------------
* Sine, ten periods after 20 ms
* ---------------------------------------------------------------------------
tran 5u 30m 0 5u
wrdata sine.txt i(vabs1) i(vabs2) i(vsq) i(vfilt) i(vfb) i(vload)
meas tran iout_sine avg i(vload) from=20m to=30m
let sine_na = 1e9 * iout_sine
echo "iout_sine_na = $&sine_na"
.endc
.end
