* ---------------------------------------------------------------------------
* oloid_rms.spice   top of the RMS-to-DC converter macro
* ---------------------------------------------------------------------------
.include core.spice
.include bias.spice
.include cavg.spice
.include cref.spice

.subckt oloid_rms VDD VSS IIN VREF IBIAS IOUT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* ---------------------------------------------------------------------------
* Core, splitter and capacitors
* ---------------------------------------------------------------------------
XCORE  VDD VSS IIN IIN VREF VREF ISQ ISQ CAP IOUT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+      IBRECT IBVREF IBSQ IBLPF VCN VCP HOLD IBTRIM core
XBIAS  VDD VSS IBIAS IBRECT IBVREF IBSQ IBLPF VCN VCP HOLD IBTRIM bias
XCAVG  CAP VSS cavg
XCREF  VREF VSS cref

* ---------------------------------------------------------------------------
* Estimated wire loads outside the core
* ---------------------------------------------------------------------------
* IIN and VREF run to the pads, CAP to the capacitor beside the core, and
* the bias lines from the splitter.
CWIIN   IIN    VSS 100f
CWVREF  VREF   VSS 100f
CWCAP   CAP    VSS 30f
CWIOUT  IOUT   VSS 50f
CWBR    IBRECT VSS 20f
CWBV    IBVREF VSS 20f
CWBS    IBSQ   VSS 20f
CWBL    IBLPF  VSS 20f
CWVCN   VCN    VSS 40f
CWVCP   VCP    VSS 40f
CWHOLD  HOLD   VSS 20f
CWBT    IBTRIM VSS 20f

.ends oloid_rms
