rectifier and VREF buffer loop stability on the core, Tian double injection
* ---------------------------------------------------------------------------
* stability.sp   circuit of the loop-gain runs (oloid_rms.stability)
* ---------------------------------------------------------------------------
.include ../cells/core.spice
.include ../cells/bias.spice
.include ../cells/cavg.spice
.include ../cells/cref.spice

* ---------------------------------------------------------------------------
* Supply, reference and trim code 32
* ---------------------------------------------------------------------------
VDD   vdd 0 {vdd}
IBIAS vdd ibias 5n
RBIAS vdd ibias 100G
VT5 t5 0 {vdd}
VT4 t4 0 0
VT3 t3 0 0
VT2 t2 0 0
VT1 t1 0 0
VT0 t0 0 0

* ---------------------------------------------------------------------------
* Input source returned to VREF
* ---------------------------------------------------------------------------
IIN  vref iin 0
RIN  vref iin 1G
CIN  vref iin 0.5p

* Loop breaks. The force side carries the source and the wiring; each probe
* is a series voltage source from sense to force and a current source into
* the sense side. With both probes at zero the loops are closed at DC.
VPR  rsense iin  dc 0 ac 0
IPR  0 rsense    dc 0 ac 0
VPV  vsense vref dc 0 ac 0
IPV  0 vsense    dc 0 ac 0

* Each loop's conveyor node and inverter output also get an AC current
* source and an idle hold capacitor, added by oloid_rms.stability, because
* the inverter output's name differs between schematic and extraction.

* ---------------------------------------------------------------------------
* Converter as in the top, with the loop-break ports apart
* ---------------------------------------------------------------------------
XCORE vdd 0 rsense iin vsense vref isq isq cap iout t5 t4 t3 t2 t1 t0
+     ibrect ibvref ibsq iblpf vcn vcp hold ibtrim core
XBIAS vdd 0 ibias ibrect ibvref ibsq iblpf vcn vcp hold ibtrim bias
XCAVG cap 0 cavg
XCREF vref 0 cref
VOUT  iout 0 0.6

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

.end
