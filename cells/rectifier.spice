* ---------------------------------------------------------------------------
* rectifier.spice   class-AB current-mode full-wave rectifier
* ---------------------------------------------------------------------------
.subckt rectifier VDD VSS SENSE FORCE ABS1 ABS2 IB VCN VCP

* bias mirror
XB1   IB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ IB diode, 2.5 nA a unit, gm/ID 25 /V (nfet L=4 tt)
XB2   IB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ second IB unit
XS2   VGN   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ returns the floating current, 2.5 nA
XS3   PB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ feeds the pfet bias diode
XPB   PB    PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ pfet bias diode, 2.5 nA, gm/ID 18 /V (pfet L=4 tt)
XPF   VGP   PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ floating current into the pfet line, 2.5 nA, must exceed the drive quiescent
XPR   VR    PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ reference stack current, 2.5 nA
XPN   VBN   PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.5  L=16  ad=0.145 as=0.145 pd=1.58 ps=1.58       $ nfet replica stack, 0.3 nA sets Iq near 13 pA
XSC   VCF   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ local pfet cascode line
XSD   VCF   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ second unit, 5 nA in the cascode line diode
XSP   VBP   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.5  L=16  ad=0.145 as=0.145 pd=1.58 ps=1.58       $ pfet replica stack, 0.3 nA

* local pfet cascode line
XCF   VCF   VCF   VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.5  L=16  ad=0.145 as=0.145 pd=1.58 ps=1.58       $ VSG near 1.0 V at 5 nA leaves 0.15 V on the pfet mirrors at 17.3 nA

* input reference
XR2   VR    VR    VR1   VSS  sky130_fd_pr__nfet_01v8 W=8    L=1   ad=2.32 as=2.32 pd=16.58 ps=16.58       $ VGS 0.32 V at IC 0.0004 (nfet L=1 tt), puts IIN near 0.85 V
XR1   VR1   VR1   VSS   VSS  sky130_fd_pr__nfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ VGS 0.42 V at 2.5 nA (nfet L=4 tt)

* class-AB replica diodes
XRN2  VBN   VBN   VN1   VSS  sky130_fd_pr__nfet_01v8 W=64   L=2   ad=18.56 as=18.56 pd=128.6 ps=128.6     $ 8x the floating nfet, gm/ID 27 /V at 0.3 nA (nfet L=2 tt)
XRN1  VN1   VN1   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4    L=2   ad=1.16 as=1.16 pd=8.58 ps=8.58         $ sets Iq with the line diode and XRN2
XRP1  VP1   VP1   VDD   VDD  sky130_fd_pr__pfet_01v8 W=80   L=2   ad=23.2 as=23.2 pd=160.6 ps=160.6       $ VSG 0.55 V at 0.3 nA (pfet L=2 tt)
XRP2  VBP   VBP   VP1   VDD  sky130_fd_pr__pfet_01v8 W=32   L=2   ad=9.28 as=9.28 pd=64.58 ps=64.58       $ 16x the floating pfet

* integrator
XIT1  TI    IB    TM    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=16  ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ tail 0.13 nA in two L=16 units, zero near the IIN pole
XIT2  TM    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=16  ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ second tail unit
XI1   VI    SENSE TI    VSS  sky130_fd_pr__nfet_01v8 W=2    L=4   ad=0.58 as=0.58 pd=4.58 ps=4.58         $ gm/ID 25 /V, G 1.7 nS (nfet L=4 tt), gm/gds 200 holds the DC offset
XI2   YI    VR    TI    VSS  sky130_fd_pr__nfet_01v8 W=2    L=4   ad=0.58 as=0.58 pd=4.58 ps=4.58         $ matches XI1
XIL2  YI    YI    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ load diode, IC 0.003 (pfet L=4 tt)
XIL1  VI    YI    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ matches XIL2
XCI   VI    VSS   sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 1.8 pF, integrator zero near 300 Hz

* push cell
XQA   DA    PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=8   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ push cell current 1.25 nA
XA2   DA    VI    SA    VSS  sky130_fd_pr__nfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ follower on VI holds SA, gm/ID 25 /V at 1.25 nA (nfet L=4 tt)
XA1   PA    SENSE SA    VSS  sky130_fd_pr__nfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ push device, grows as exp(SENSE - VI), matches XA2
XA3   SA    DA    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=8   ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ follower sink, VGS 0.45 V at 4 nA (nfet L=8 tt) keeps XA2 near saturation
XA4   PA    PA    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=2   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ push mirror diode, gm/ID 20 /V (pfet L=2 tt)
XA5   VGN   PA    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=2   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ push into the nfet line, 1:1

* pull cell
XQC   DC    PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=8   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ pull cell current 1.25 nA
XC2   DC    SENSE SC    VSS  sky130_fd_pr__nfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ follower on SENSE holds SC, matches XC1
XC1   VGP   VI    SC    VSS  sky130_fd_pr__nfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ pull device, grows as exp(VI - SENSE), drains the pfet line directly
XC3   SC    DC    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=8   ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ follower sink, as XA3

* floating class-AB control
XAN   VGP   VBN   VGN   VSS  sky130_fd_pr__nfet_01v8 W=8    L=2   ad=2.32 as=2.32 pd=16.58 ps=16.58       $ floating nfet, off while the nfet side conducts, carries 11 nA at -17.3 nA
XAP   VGN   VBP   VGP   VDD  sky130_fd_pr__pfet_01v8 W=2    L=2   ad=0.58 as=0.58 pd=4.58 ps=4.58         $ floating pfet, off while the pfet side conducts

* nfet line
XND   VGN   VGN   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=8   ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ line diode, same size as the output so the line pole stays above crossover
XNO   NO    VGN   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=8   ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ output, IC 0.30 at 17.3 nA, gm/ID 24 /V at 1 nA (nfet L=8 tt)
XNOC  FORCE VCN   NO    VSS  sky130_fd_pr__nfet_01v8 W=2    L=1   ad=0.58 as=0.58 pd=4.58 ps=4.58         $ cascode, output and copy see the same drain
XNC   NC    VGN   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=8   ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ positive half copy
XNCC  FOLD  VCN   NC    VSS  sky130_fd_pr__nfet_01v8 W=2    L=1   ad=0.58 as=0.58 pd=4.58 ps=4.58         $ cascode

* pfet line
XPD   VGP   VGP   VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=2   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ line diode, same size as the output
XPO   PO    VGP   VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=2   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ output, IC 0.27 at 17.3 nA, gm/ID 20 /V at 1 nA (pfet L=2 tt)
XPOC  FORCE VCF   PO    VDD  sky130_fd_pr__pfet_01v8 W=4    L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ cascode on the local line, copies see the same drain
XPC1  PC1   VGP   VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=2   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ negative half copy to ABS1
XPC1C ABS1  VCF   PC1   VDD  sky130_fd_pr__pfet_01v8 W=4    L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ cascode
XPC2  PC2   VGP   VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=2   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ negative half copy to ABS2
XPC2C ABS2  VCF   PC2   VDD  sky130_fd_pr__pfet_01v8 W=4    L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ cascode

* positive half fold
XFD   FS    FOLD  VDD   VDD  sky130_fd_pr__pfet_01v8 W=2    L=2   ad=0.58 as=0.58 pd=4.58 ps=4.58         $ fold diode through its cascode, IC 0.008 at 1 nA (pfet L=2 tt)
XFDC  FOLD  VCF   FS    VDD  sky130_fd_pr__pfet_01v8 W=4    L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ cascode
XF1   FS1   FOLD  VDD   VDD  sky130_fd_pr__pfet_01v8 W=2    L=2   ad=0.58 as=0.58 pd=4.58 ps=4.58         $ positive half to ABS1
XF1C  ABS1  VCF   FS1   VDD  sky130_fd_pr__pfet_01v8 W=4    L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ cascode
XF2   FS2   FOLD  VDD   VDD  sky130_fd_pr__pfet_01v8 W=2    L=2   ad=0.58 as=0.58 pd=4.58 ps=4.58         $ positive half to ABS2
XF2C  ABS2  VCF   FS2   VDD  sky130_fd_pr__pfet_01v8 W=4    L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ cascode

* bias line bypass
XCB   VSS   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=10   L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58         $ NMOS bias line to VSS
XCP   VDD   PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=10   L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58         $ PMOS bias line to VDD
XCR   VSS   VR    VSS   VSS  sky130_fd_pr__nfet_01v8 W=10   L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58         $ reference to VSS
XCN   VSS   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8 W=10   L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58         $ replica line to VSS
XCV   VDD   VCF   VDD   VDD  sky130_fd_pr__pfet_01v8 W=10   L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58         $ local cascode line to VDD
XCQ   VDD   VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 W=10   L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58         $ replica line to VDD

.ends rectifier
