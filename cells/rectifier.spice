* ---------------------------------------------------------------------------
* rectifier.spice   class-AB current-conveyor full-wave rectifier
* ---------------------------------------------------------------------------
* The loop holds SENSE at the inverter's trip point while the sink XMK and
* the follower XMSA/B carry the input current. Each polarity's loop has two
* high-impedance nodes (SENSE and Y); the sink path adds the low-impedance
* nodes PD and VGN, each a diode at twice the sink current or more.
.subckt rectifier VDD VSS SENSE FORCE ABS1 ABS2 VREF VH VBN VCP

* ---------------------------------------------------------------------------
* Inverter amplifier
* ---------------------------------------------------------------------------
* An nfet and a pfet with both gates on SENSE, sources on VSS and on the
* servoed rail VH (cell rails), drains joined at Y. Both devices' gm count:
* gm_A = 2 x 14 nA / (n UT), about 0.8 uS at tt.
XINA  Y     SENSE VSS   VSS  sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29 as=0.29 pd=2.58 ps=2.58     $ 7 nA a unit; trip 0.51 V at ss_cold, inside the IIN window (headroom table)
XINB  Y     SENSE VSS   VSS  sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29 as=0.29 pd=2.58 ps=2.58     $ second unit: twice the VREF buffer's gain per nA at +-10 nA
XIPA  Y     SENSE VH    VDD  sky130_fd_pr__pfet_01v8 W=8    L=1    ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 7 nA a unit, sigma(VT) about 2 mV for 8 um2
XIPB  Y     SENSE VH    VDD  sky130_fd_pr__pfet_01v8 W=8    L=1    ad=2.32 as=2.32 pd=16.58 ps=16.58   $ second unit

* ---------------------------------------------------------------------------
* Output pair: follower and its replica
* ---------------------------------------------------------------------------
* The follower drives SENSE from Y and feeds the matched pfet diode. The
* replica XRFA-C is the follower diode-connected from Y to VREF, ratio
* k = 1.5, so Y's conductance and the output pole rise with the current
* (its current returns through the VREF buffer, never through the source).
XMSA  DPL   Y     FORCE VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58     $ follower unit, VGS 0.61 V at 17.3 nA (ss_cold) keeps Y below VH
XMSB  DPL   Y     FORCE VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58     $ second follower unit
XRFA  Y     Y     VREF  VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58     $ replica unit, same geometry as the follower's
XRFB  Y     Y     VREF  VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58     $ replica unit
XRFC  Y     Y     VREF  VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58     $ third unit: k = 1.5 holds 74 deg at -1 nA and 82 deg at -17.3 nA (tt)

* ---------------------------------------------------------------------------
* Output pair: sink and its line
* ---------------------------------------------------------------------------
* A sink on IIN needs one inversion after the inverter. XQ, a common-gate
* nfet on Y, conducts as Y falls and is the diode load of Y in this
* polarity (its replica). Its gate VBN is stacked from the trip point over
* copies of the follower and of XQ, so the follower current times XQ's is
* held near a fixed square (quiescent about 15 pA at every corner). The
* mirror XPD/XPCA-B turns XQ's current into the line XNDA-D/XDNR, which
* carries twice the sink current by its geometry; XQ carries three times it
* (k = 3), which sets 69 deg at +1 nA (tt) and 47.6 mV at +10 nA.
XQ    PD    VBN   Y     VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58     $ common gate, same unit as the follower, so VBN tracks it
XPDA  PD    PD    VDD   VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ mirror unit, short: VSG 0.5 V at 52 nA leaves XQ 0.3 V (ss_cold)
XPDB  PD    PD    VDD   VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ mirror unit
XPDC  PD    PD    VDD   VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ mirror unit; three diode units to two copies is the 3:2 of k = 3
XPCA  VGN   PD    VDD   VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ copy unit into the line
XPCB  VGN   PD    VDD   VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ copy unit
XNDA  VGN   VGN   SKR   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ line unit = sink unit; four units on a full XDN copy carry twice the sink current
XNDB  VGN   VGN   SKR   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ line unit
XNDC  VGN   VGN   SKR   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ line unit
XNDD  VGN   VGN   SKR   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ line unit
XDNR  SKR   SKR   VSS   VSS  sky130_fd_pr__nfet_01v8 W=28   L=2    ad=8.12 as=8.12 pd=56.58 ps=56.58   $ copy of XDN, so the line's law is the sink's at every corner
XMK   FORCE VGN   SK    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sink, 3.5 fF of gate on VGN, weak inversion up to 17.3 nA

* ---------------------------------------------------------------------------
* Matched diodes and copies
* ---------------------------------------------------------------------------
* XDN takes the positive half and its copy XNF folds it into XDP, which
* also takes the negative half from the follower, so XDP carries abs(Iin)
* and its two copies feed the squarer. They sit outside the loop.
XDN   SK    SK    VSS   VSS  sky130_fd_pr__nfet_01v8 W=28   L=2    ad=8.12 as=8.12 pd=56.58 ps=56.58   $ 56 um2, sigma 1.5% at gm/ID 33 /V (ss_cold)
XNF   NF    SK    VSS   VSS  sky130_fd_pr__nfet_01v8 W=28   L=2    ad=8.12 as=8.12 pd=56.58 ps=56.58   $ positive half copy
XNFC  DPL   VGN   NF    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ twin of XMK at the same current, so NF tracks SK at every level
XDP   DPS   DPL   VDD   VDD  sky130_fd_pr__pfet_01v8 W=64   L=2    ad=18.56 as=18.56 pd=128.6 ps=128.6 $ 128 um2, sigma 1.5% at gm/ID 28 /V (tt), VSG 0.82 V at 17.3 nA (ss_cold)
XDPC  DPL   VCP   DPS   VDD  sky130_fd_pr__pfet_01v8 W=16   L=0.5  ad=4.64 as=4.64 pd=32.58 ps=32.58   $ diode through its cascode, same drain as the copies, 0.1 V on XDP at 17.3 nA (ss_cold)
XPA1  PA1   DPL   VDD   VDD  sky130_fd_pr__pfet_01v8 W=64   L=2    ad=18.56 as=18.56 pd=128.6 ps=128.6 $ abs(Iin) to ABS1
XPA1C ABS1  VCP   PA1   VDD  sky130_fd_pr__pfet_01v8 W=16   L=0.5  ad=4.64 as=4.64 pd=32.58 ps=32.58   $ cascode
XPA2  PA2   DPL   VDD   VDD  sky130_fd_pr__pfet_01v8 W=64   L=2    ad=18.56 as=18.56 pd=128.6 ps=128.6 $ abs(Iin) to ABS2
XPA2C ABS2  VCP   PA2   VDD  sky130_fd_pr__pfet_01v8 W=16   L=0.5  ad=4.64 as=4.64 pd=32.58 ps=32.58   $ cascode

.ends rectifier
