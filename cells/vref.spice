* ---------------------------------------------------------------------------
* vref.spice   class-AB buffer holding VREF at the IIN level
* ---------------------------------------------------------------------------
.subckt vref VDD VSS SENSE FORCE IB VCN VCP

* bias mirror
XB1   IB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ IB diode, 2.5 nA a unit, gm/ID 25 /V (nfet L=4 tt)
XB2   IB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ second IB unit
XS2   VGN   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ returns the floating current, 2.5 nA
XS3   PB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ feeds the pfet bias diode
XSP1  VBP   IB    SP1   VSS  sky130_fd_pr__nfet_01v8 W=0.5  L=16  ad=0.145 as=0.145 pd=1.58 ps=1.58       $ pfet replica stack, about 75 pA in four series units
XSP2  SP1   IB    SP2   VSS  sky130_fd_pr__nfet_01v8 W=0.5  L=16  ad=0.145 as=0.145 pd=1.58 ps=1.58       $ second unit
XSP3  SP2   IB    SP3   VSS  sky130_fd_pr__nfet_01v8 W=0.5  L=16  ad=0.145 as=0.145 pd=1.58 ps=1.58       $ third unit
XSP4  SP3   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.5  L=16  ad=0.145 as=0.145 pd=1.58 ps=1.58       $ fourth unit
XPB   PB    PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ pfet bias diode, 2.5 nA, gm/ID 18 /V (pfet L=4 tt)
XPF   VGP   PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ floating current into the pfet line, 2.5 nA, must exceed the drive quiescent
XPR   VR    PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=8   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ trip reference, 1.25 nA
XPS   VRS   PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=8   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ source level of the pfet line's nfet copy, 1.25 nA
XPN1  VBN   PB    PN1   VDD  sky130_fd_pr__pfet_01v8 W=0.5  L=16  ad=0.145 as=0.145 pd=1.58 ps=1.58       $ nfet replica stack, about 25 pA in twelve series units, sets the output Iq near 1.5 pA
XPN2  PN1   PB    PN2   VDD  sky130_fd_pr__pfet_01v8 W=0.5  L=16  ad=0.145 as=0.145 pd=1.58 ps=1.58
XPN3  PN2   PB    PN3   VDD  sky130_fd_pr__pfet_01v8 W=0.5  L=16  ad=0.145 as=0.145 pd=1.58 ps=1.58
XPN4  PN3   PB    PN4   VDD  sky130_fd_pr__pfet_01v8 W=0.5  L=16  ad=0.145 as=0.145 pd=1.58 ps=1.58
XPN5  PN4   PB    PN5   VDD  sky130_fd_pr__pfet_01v8 W=0.5  L=16  ad=0.145 as=0.145 pd=1.58 ps=1.58
XPN6  PN5   PB    PN6   VDD  sky130_fd_pr__pfet_01v8 W=0.5  L=16  ad=0.145 as=0.145 pd=1.58 ps=1.58
XPN7  PN6   PB    PN7   VDD  sky130_fd_pr__pfet_01v8 W=0.5  L=16  ad=0.145 as=0.145 pd=1.58 ps=1.58
XPN8  PN7   PB    PN8   VDD  sky130_fd_pr__pfet_01v8 W=0.5  L=16  ad=0.145 as=0.145 pd=1.58 ps=1.58
XPN9  PN8   PB    PN9   VDD  sky130_fd_pr__pfet_01v8 W=0.5  L=16  ad=0.145 as=0.145 pd=1.58 ps=1.58
XPN10 PN9   PB    PN10  VDD  sky130_fd_pr__pfet_01v8 W=0.5  L=16  ad=0.145 as=0.145 pd=1.58 ps=1.58
XPN11 PN10  PB    PN11  VDD  sky130_fd_pr__pfet_01v8 W=0.5  L=16  ad=0.145 as=0.145 pd=1.58 ps=1.58
XPN12 PN11  PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.5  L=16  ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------------------
* Inverter amplifier
* ---------------------------------------------------------------------------
* A pfet pair compares SENSE with the trip reference into two-diode nfet
* stacks, whose slope of n(1+n) UT gives a flat differential gain X - XR of
* about -1.7 (4.6 dB at tt). The stacks also put X and XR two nfet VGS above
* VSS, where the push and pull cells need them.
XM0   VR    VR    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=8   ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ VR 0.44 V at tt, about 0.1 V above the XDN level at 17.3 nA
XT    T     PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=6    L=4   ad=1.74 as=1.74 pd=12.58 ps=12.58       $ tail 15 nA keeps the X pole well above the 17.3 nA crossover
XM1   X     SENSE T     VDD  sky130_fd_pr__pfet_01v8 W=2    L=2   ad=0.58 as=0.58 pd=4.58 ps=4.58         $ input, 7.5 nA, small gate on IIN
XM1R  XR    VI    T     VDD  sky130_fd_pr__pfet_01v8 W=2    L=2   ad=0.58 as=0.58 pd=4.58 ps=4.58         $ reference input, trip point trimmed by the integrator
XLA   X     X     XM    VSS  sky130_fd_pr__nfet_01v8 W=2    L=2   ad=0.58 as=0.58 pd=4.58 ps=4.58         $ load stack, upper diode
XLB   XM    XM    VSS   VSS  sky130_fd_pr__nfet_01v8 W=2    L=2   ad=0.58 as=0.58 pd=4.58 ps=4.58         $ load stack, lower diode
XLRA  XR    XR    XMR   VSS  sky130_fd_pr__nfet_01v8 W=2    L=2   ad=0.58 as=0.58 pd=4.58 ps=4.58         $ reference load stack
XLRB  XMR   XMR   VSS   VSS  sky130_fd_pr__nfet_01v8 W=2    L=2   ad=0.58 as=0.58 pd=4.58 ps=4.58         $ reference load stack

* trip point integrator
* A small transconductor moves the reference input VI until SENSE sits at
* VR, so no DC share of the signal is left in the source's 1 GOhm. Its zero
* near 1.5 kHz lies well below the crossover, and IIN settles between square
* edges within about 100 us, against 1 ms for the first circuit's integrator.
XIT   TI    PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=16  ad=0.29 as=0.29 pd=2.58 ps=2.58         $ tail 0.6 nA
XI1   VI    SENSE TI    VDD  sky130_fd_pr__pfet_01v8 W=2    L=2   ad=0.58 as=0.58 pd=4.58 ps=4.58         $ gm 9 nS at 0.3 nA
XI2   YI    VR    TI    VDD  sky130_fd_pr__pfet_01v8 W=2    L=2   ad=0.58 as=0.58 pd=4.58 ps=4.58         $ matches XI1
XIL2  YI    YI    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ mirror load diode
XIL1  VI    YI    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ mirror load
XCI   VI    VSS   sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF, zero at gm/(2 pi C) near 1.5 kHz

* push cell
XQA   DA    PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=16  ad=0.29 as=0.29 pd=2.58 ps=2.58         $ push cell current 0.6 nA
XA2   DA    X     SA    VSS  sky130_fd_pr__nfet_01v8 W=0.5  L=2    ad=0.145 as=0.145 pd=1.58 ps=1.58         $ follower on X holds SA
XA1   PA    XR    SA    VSS  sky130_fd_pr__nfet_01v8 W=0.5  L=2    ad=0.145 as=0.145 pd=1.58 ps=1.58         $ push device, grows as exp(XR - X), matches XA2
XA3   SA    DA    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ follower sink
XA4   PA    PA    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=2   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ push mirror diode
XA5   VGN   PA    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=2   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ push into the nfet line, 1:1

* pull cell
XQC   DC    PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=16  ad=0.29 as=0.29 pd=2.58 ps=2.58         $ pull cell current 0.6 nA
XC2   DC    XR    SC    VSS  sky130_fd_pr__nfet_01v8 W=0.5  L=2    ad=0.145 as=0.145 pd=1.58 ps=1.58         $ follower on XR holds SC, matches XC1
XC1   VGP   X     SC    VSS  sky130_fd_pr__nfet_01v8 W=0.5  L=2    ad=0.145 as=0.145 pd=1.58 ps=1.58         $ pull device, grows as exp(X - XR), drains the pfet line
XC3   SC    DC    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ follower sink

* ---------------------------------------------------------------------------
* Floating class-AB control
* ---------------------------------------------------------------------------
XAN   VGP   VBN   VGN   VSS  sky130_fd_pr__nfet_01v8 W=1    L=2   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ floating nfet, off while the nfet line conducts
XAP   VGN   VBP   VGP   VDD  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29 as=0.29 pd=2.58 ps=2.58         $ floating pfet, off while the pfet line conducts
XRN2  VBN   VBN   VN1   VSS  sky130_fd_pr__nfet_01v8 W=128  L=2   ad=37.12 as=37.12 pd=256.6 ps=256.6     $ 128x the floating nfet
XRN1  VN1   VN1   VN0   VSS  sky130_fd_pr__nfet_01v8 W=8    L=2   ad=2.32 as=2.32 pd=16.58 ps=16.58       $ replica of XND
XRN0  VN0   VN0   VSS   VSS  sky130_fd_pr__nfet_01v8 W=56   L=2   ad=16.24 as=16.24 pd=112.6 ps=112.6     $ 8x XDNR
XRP1  VP1   VP1   VDD   VDD  sky130_fd_pr__pfet_01v8 W=80   L=2   ad=23.2 as=23.2 pd=160.6 ps=160.6       $ 80x XPD
XRP2  VBP   VBP   VP1   VDD  sky130_fd_pr__pfet_01v8 W=32   L=2   ad=9.28 as=9.28 pd=64.58 ps=64.58       $ 16x the floating pfet

* ---------------------------------------------------------------------------
* Loop lines and output pair
* ---------------------------------------------------------------------------
XND   VGN   VGN   SKR   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=2    ad=0.2436 as=0.2436 pd=2.26 ps=2.26         $ nfet line diode over its XDN replica
XDNR  SKR   SKR   VSS   VSS  sky130_fd_pr__nfet_01v8 W=7    L=2   ad=2.03 as=2.03 pd=14.58 ps=14.58       $ quarter of XDN
XMK   FORCE VGN   SK    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ sink, IC 0.06 at 17.3 nA (nfet L=4 tt)
XPD   VGP   VGP   VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=2   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ pfet line diode
XPO   GS    VGP   VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=2   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ 1:1 copy into the source line
XSD   GS    GS    VRS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ source line diode, referred to VRS near the IIN level
XMS   VDD   GS    FORCE VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=4   ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ source follower from IIN, half of XSD so the source line runs faster than the loop
XM0S  VRS   VRS   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=8   ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ VRS at the VR level
* The source line current moves VRS. Its capacitor holds VRS from well below
* the crossover, so that the lag of that move stays out of the loop.
XCS   VRS   VSS   sky130_fd_pr__cap_mim_m3_1 W=27 L=27 $ 1.5 pF

* ---------------------------------------------------------------------------
* Output diodes
* ---------------------------------------------------------------------------
* The sink's diode equals the rectifier's, so that both loops see the same
* SK pole. The follower's drain goes straight to VDD: a diode there carries
* no current while VREF sinks and leaves a node that only leakage defines,
* on which the operating point of the extracted core failed to converge.
XDN   SK    SK    VSS   VSS  sky130_fd_pr__nfet_01v8 W=28   L=2   ad=8.12 as=8.12 pd=56.58 ps=56.58       $ same size as the rectifier's matched diode, for the same SK pole

* bias line bypass
XCB   VSS   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=10   L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58         $ NMOS bias line to VSS
XCP   VDD   PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=10   L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58         $ PMOS bias line to VDD
XCR   VSS   VR    VSS   VSS  sky130_fd_pr__nfet_01v8 W=10   L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58         $ trip reference to VSS
XCN   VSS   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8 W=10   L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58         $ replica line to VSS
XCQ   VDD   VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 W=10   L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58         $ replica line to VDD

* output node load
XCL   FORCE VSS   sky130_fd_pr__cap_mim_m3_1 W=16 L=16 $ 0.5 pF on VREF, matches the rectifier's IIN load for phase margin

.ends vref
