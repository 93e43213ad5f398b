* ---------------------------------------------------------------------------
* rectifier.spice   class-AB current-mode full-wave rectifier
* ---------------------------------------------------------------------------
.subckt rectifier VDD VSS SENSE FORCE ABS1 ABS2 IB VCN VCP

* bias mirror
XB1   IB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ 
XB2   IB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ 
XS2   VGN   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ 
XS3   PB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ 
XPB   PB    PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ 
XPF   VGP   PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ 
XPR   VR    PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ 
XPN   VBN   PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=16  ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ 
XSC   VCF   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ 
XSD   VCF   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ 
XSP   VBP   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=16  ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ 

* local pfet cascode line
XCF   VCF   VCF   VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.5  L=16  ad=0.145 as=0.145 pd=1.58 ps=1.58       $ 

* input reference
XR2   VR    VR    VR1   VSS  sky130_fd_pr__nfet_01v8 W=8    L=1   ad=2.32 as=2.32 pd=16.58 ps=16.58       $ 
XR1   VR1   VR1   VSS   VSS  sky130_fd_pr__nfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ 

* class-AB replica diodes
XRN2  VBN   VBN   VN1   VSS  sky130_fd_pr__nfet_01v8 W=64   L=2   ad=18.56 as=18.56 pd=128.6 ps=128.6     $ 
XRN1  VN1   VN1   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4    L=2   ad=1.16 as=1.16 pd=8.58 ps=8.58         $ 
XRP1  VP1   VP1   VDD   VDD  sky130_fd_pr__pfet_01v8 W=80   L=2   ad=23.2 as=23.2 pd=160.6 ps=160.6       $ 
XRP2  VBP   VBP   VP1   VDD  sky130_fd_pr__pfet_01v8 W=32   L=2   ad=9.28 as=9.28 pd=64.58 ps=64.58       $ 

* integrator
XIT1  TI    IB    TM    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=16  ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ 
XIT2  TM    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=16  ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ 
XI1   VI    SENSE TI    VSS  sky130_fd_pr__nfet_01v8 W=2    L=4   ad=0.58 as=0.58 pd=4.58 ps=4.58         $ 
XI2   YI    VR    TI    VSS  sky130_fd_pr__nfet_01v8 W=2    L=4   ad=0.58 as=0.58 pd=4.58 ps=4.58         $ 
XIL2  YI    YI    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ 
XIL1  VI    YI    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ 
XCI   VI    VSS   sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 

* push cell
XQA   DA    PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ 
XA2   DA    VI    SA    VSS  sky130_fd_pr__nfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ 
XA1   PA    SENSE SA    VSS  sky130_fd_pr__nfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ 
XA3   SA    DA    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=8   ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ 
XA4   PA    PA    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=2   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ 
XA5   VGN   PA    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=2   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ 

* pull cell
XQC   DC    PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ 
XC2   DC    SENSE SC    VSS  sky130_fd_pr__nfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ 
XC1   VGP   VI    SC    VSS  sky130_fd_pr__nfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ 
XC3   SC    DC    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=8   ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ 

* floating class-AB control
XAN   VGP   VBN   VGN   VSS  sky130_fd_pr__nfet_01v8 W=8    L=2   ad=2.32 as=2.32 pd=16.58 ps=16.58       $ 
XAP   VGN   VBP   VGP   VDD  sky130_fd_pr__pfet_01v8 W=2    L=2   ad=0.58 as=0.58 pd=4.58 ps=4.58         $ 

* nfet line
XND   VGN   VGN   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=8   ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ 
XNO   NO    VGN   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=8   ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ 
XNOC  FORCE VCN   NO    VSS  sky130_fd_pr__nfet_01v8 W=2    L=1   ad=0.58 as=0.58 pd=4.58 ps=4.58         $ 
XNC   NC    VGN   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=8   ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ 
XNCC  FOLD  VCN   NC    VSS  sky130_fd_pr__nfet_01v8 W=2    L=1   ad=0.58 as=0.58 pd=4.58 ps=4.58         $ 

* pfet line
XPD   VGP   VGP   VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=2   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ 
XPO   PO    VGP   VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=2   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ 
XPOC  FORCE VCF   PO    VDD  sky130_fd_pr__pfet_01v8 W=4    L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ 
XPC1  PC1   VGP   VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=2   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ 
XPC1C ABS1  VCF   PC1   VDD  sky130_fd_pr__pfet_01v8 W=4    L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ 
XPC2  PC2   VGP   VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=2   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ 
XPC2C ABS2  VCF   PC2   VDD  sky130_fd_pr__pfet_01v8 W=4    L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ 

* positive half fold
XFD   FS    FOLD  VDD   VDD  sky130_fd_pr__pfet_01v8 W=2    L=2   ad=0.58 as=0.58 pd=4.58 ps=4.58         $ 
XFDC  FOLD  VCF   FS    VDD  sky130_fd_pr__pfet_01v8 W=4    L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ 
XF1   FS1   FOLD  VDD   VDD  sky130_fd_pr__pfet_01v8 W=2    L=2   ad=0.58 as=0.58 pd=4.58 ps=4.58         $ 
XF1C  ABS1  VCF   FS1   VDD  sky130_fd_pr__pfet_01v8 W=4    L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ 
XF2   FS2   FOLD  VDD   VDD  sky130_fd_pr__pfet_01v8 W=2    L=2   ad=0.58 as=0.58 pd=4.58 ps=4.58         $ 
XF2C  ABS2  VCF   FS2   VDD  sky130_fd_pr__pfet_01v8 W=4    L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ 

* bias line bypass
XCB   VSS   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=10   L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58         $ 
XCP   VDD   PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=10   L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58         $ 
XCR   VSS   VR    VSS   VSS  sky130_fd_pr__nfet_01v8 W=10   L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58         $ 
XCN   VSS   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8 W=10   L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58         $ 
XCV   VDD   VCF   VDD   VDD  sky130_fd_pr__pfet_01v8 W=10   L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58         $ 
XCQ   VDD   VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 W=10   L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58         $ 

.ends rectifier
