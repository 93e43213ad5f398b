* ---------------------------------------------------------------------------
* oloid_rms.spice   top of the RMS-to-DC converter macro
* ---------------------------------------------------------------------------
.subckt oloid_rms VDD VSS IIN VREF IBIAS IOUT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* ---------------------------------------------------------------------------
* Signal path
* ---------------------------------------------------------------------------
* Sense and force of both loops are joined here, so that a bench can open
* either loop by wiring the leaf cells itself.
XRECT  VDD VSS IIN IIN ABS1 ABS2 IBRECT VCN VCP rectifier
XVREF  VDD VSS VREF VREF IBVREF VCN VCP vref
XSQ    VDD VSS ABS1 ABS2 IFB ISQ IBSQ VCN VCP squarer
XLPF   VDD VSS ISQ IFILT CAP IBLPF VCN VCP lpf
XCAVG  CAP VSS cavg
XOUT   VDD VSS IFILT IFB IREP VCP outmirror
XTRIM  VDD VSS IREP IOUT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VCN VCP trim

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
XBIAS  VDD VSS IBIAS IBRECT IBVREF IBSQ IBLPF VCN VCP bias

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
* IIN and VREF run to the pads; the rest are short routes inside the core.
CWIIN   IIN    VSS 100f
CWVREF  VREF   VSS 100f
CWABS1  ABS1   VSS 15f
CWABS2  ABS2   VSS 15f
CWISQ   ISQ    VSS 15f
CWIFB   IFB    VSS 15f
CWIFILT IFILT  VSS 15f
CWIREP  IREP   VSS 20f
CWCAP   CAP    VSS 30f
CWIOUT  IOUT   VSS 50f
CWBR    IBRECT VSS 20f
CWBV    IBVREF VSS 20f
CWBS    IBSQ   VSS 20f
CWBL    IBLPF  VSS 20f
CWVCN   VCN    VSS 40f
CWVCP   VCP    VSS 40f

.ends oloid_rms
