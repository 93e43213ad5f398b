* ---------------------------------------------------------------------------
* vref.spice   class-AB current conveyor holding VREF at the trip point
* ---------------------------------------------------------------------------
* The rectifier's conveyor without the matched mirrors. It sources and
* sinks the input current and the rectifier's replica current, and its own
* replica sits in parallel at VREF. The 3 pF of cell cref on VREF, outside
* the core, sets its node pole, so its loop crosses over near 25 kHz.
.subckt vref VDD VSS SENSE FORCE VH VBN

* ---------------------------------------------------------------------------
* Inverter amplifier
* ---------------------------------------------------------------------------
* The rectifier's inverter on the same rails, so both trip points track and
* V(IIN) - V(VREF) carries only their mismatch.
XINA  Y     SENSE VSS   VSS  sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29 as=0.29 pd=2.58 ps=2.58     $ 7 nA a unit, same as the rectifier's, sigma(VT) 1.7 mV
XINB  Y     SENSE VSS   VSS  sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29 as=0.29 pd=2.58 ps=2.58     $ second unit, halves VREF's share of the input node's state at 10 nA
XIPA  Y     SENSE VH    VDD  sky130_fd_pr__pfet_01v8 W=8    L=1    ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 7 nA a unit
XIPB  Y     SENSE VH    VDD  sky130_fd_pr__pfet_01v8 W=8    L=1    ad=2.32 as=2.32 pd=16.58 ps=16.58   $ second unit

* ---------------------------------------------------------------------------
* Output pair
* ---------------------------------------------------------------------------
XMSA  VDD   Y     FORCE VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58     $ follower unit, the rectifier's
XMSB  VDD   Y     FORCE VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58     $ second follower unit
XRFA  Y     Y     FORCE VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58     $ replica unit at VREF, k = 1
XRFB  Y     Y     FORCE VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58     $ replica unit

* sink: common gate on Y, mirror and line as in the rectifier, with the
* mirror 1:2, so XQ carries the sink current (k = 1). The 3 pF node pole
* leaves margin at the lower k, which keeps VREF's own state small.
XQ    PD    VBN   Y     VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58     $ common gate, the rectifier's unit
XPD   PD    PD    VDD   VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ mirror unit
XPCA  VGN   PD    VDD   VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ copy unit
XPCB  VGN   PD    VDD   VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ second copy unit: 1:2
XNDA  VGN   VGN   SKR   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ line unit = sink unit
XNDB  VGN   VGN   SKR   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ line unit
XNDC  VGN   VGN   SKR   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ line unit
XNDD  VGN   VGN   SKR   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ line unit
XDNR  SKR   SKR   VSS   VSS  sky130_fd_pr__nfet_01v8 W=28   L=2    ad=8.12 as=8.12 pd=56.58 ps=56.58   $ copy of XDN, line twice the sink current
XMK   FORCE VGN   SK    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sink
XDN   SK    SK    VSS   VSS  sky130_fd_pr__nfet_01v8 W=28   L=2    ad=8.12 as=8.12 pd=56.58 ps=56.58   $ the rectifier's matched diode, so the sink's source law is the same

.ends vref
