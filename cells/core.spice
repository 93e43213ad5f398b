* ---------------------------------------------------------------------------
* core.spice   drawn core: signal path and trim
* ---------------------------------------------------------------------------
.include rails.spice
.include rectifier.spice
.include vref.spice
.include squarer.spice
.include lpf.spice
.include outmirror.spice
.include trim.spice

* The loop-break pairs (SENSE_IIN and FORCE_IIN, SENSE_VREF and FORCE_VREF,
* ISQ_SQ and ISQ_LPF) are joined one level up, so that a bench can open
* either loop or probe the squarer current on the extracted cell.
.subckt core VDD VSS SENSE_IIN FORCE_IIN SENSE_VREF FORCE_VREF ISQ_SQ ISQ_LPF
+ CAP IOUT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IBRECT IBVREF IBSQ IBLPF VCN VCP HOLD IBTRIM

XRAILS VDD VSS IBRECT IBVREF VH VT VBN rails
XRECT  VDD VSS SENSE_IIN FORCE_IIN ABS1 ABS2 FORCE_VREF VH VBN VCP rectifier
XVREF  VDD VSS SENSE_VREF FORCE_VREF VH VBN vref
XSQ    VDD VSS ABS1 ABS2 IFB ISQ_SQ IBSQ VCN VCP squarer
XLPF   VDD VSS ISQ_LPF IFILT CAP IBLPF VCN VCP HOLD lpf
XOUT   VDD VSS IFILT IFB IREP VCP outmirror
XTRIM  VDD VSS IREP IOUT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VCN VCP IBTRIM trim

.ends core
