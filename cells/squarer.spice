* ---------------------------------------------------------------------------
* squarer.spice   four-transistor translinear squarer/divider
* ---------------------------------------------------------------------------
.subckt squarer VDD VSS IA1 IA2 IFB ISQ IB VCN VCP

* translinear loop
* A and D share the floating source S1, B and C the reference source S2,
* so IA1 x IA2 = IFB x ISQ whatever the slope factor. S1 sits
* UT ln(IFB/Iin) above S2 and rises as Iin falls. The kit model's source
* slope falls with current density, so the C-D pair is drawn twice as wide
* to centre the resulting error over Iin/IFB from 0.3 to 4.
XA  DA  IFB S1  VSS sky130_fd_pr__nfet_01v8 W=14 L=2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ IC 0.0006 at 17.3 nA, gm/ID 26 /V (nfet L=2 tt, ispec 1.07 uA/sq)
XB  DB  IFB S2  VSS sky130_fd_pr__nfet_01v8 W=14 L=2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ same unit as XA
XC  DC  IA2 S2  VSS sky130_fd_pr__nfet_01v8 W=28 L=2 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ twice XA, lowers the current density of the ISQ pair, IC 0.0003 at 17.3 nA
XD  DD  IA2 S1  VSS sky130_fd_pr__nfet_01v8 W=28 L=2 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ same unit as XC, IC 0.0005 at 30 nA ISQ

* loop cascodes
* One gate line for all four, so the cascode VGS sum over A and C equals
* that over B and D and the loop sees equal drain voltages. This cancels
* the 13 %/V drain sensitivity of the loop devices.
XKA IA1 VK  DA  VSS sky130_fd_pr__nfet_01v8 W=14 L=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ IC 0.001 at 17.3 nA, gm/ID 26 /V (nfet L=1 tt)
XKB IFB VK  DB  VSS sky130_fd_pr__nfet_01v8 W=14 L=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ same unit as XKA
XKC IA2 VK  DC  VSS sky130_fd_pr__nfet_01v8 W=14 L=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ same unit as XKA
XKD ISQ VK  DD  VSS sky130_fd_pr__nfet_01v8 W=14 L=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ IC 0.002 at 30 nA
XKR VK  VK  S2  VSS sky130_fd_pr__nfet_01v8 W=0.5 L=16 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ IC 0.04 at 1.25 nA, 448 times the cascode IC puts the drains 0.2 V above S2

* reference source sink
XS2 S2  S2  VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ S2 near 0.35 V at 10 nA, VGS at IC 0.01 is 0.42 V (nfet L=4 tt)

* floating source servo
* IA1 drives the S1 sink through a follower, which lifts IA1 one VGS
* above the sink gate so that A stays saturated when S1 rises.
XF  VDD IA1 N   VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ IC 0.3 at 1.25 nA lifts IA1 clear of the cascode, gm/ID 20 /V (nfet L=4 tt)
XS1 S1  N   VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IC 0.02 at 47 nA, small gate keeps the servo pole high (nfet L=2 tt)

* servo feed-forward
* The follower's fixed bias puts a pole at N that the loop, whose gain
* grows with Iin, overtakes above a few nA. Bridging the follower makes N
* track IA1 at high frequency.
XCF IA1 N sky130_fd_pr__cap_mim_m3_1 W=8 L=8

* servo compensation
* The loop crosses over at Iin/(n UT C(IA1)) and the S1 pole sits at
* (Iin + ISQ)/(UT C(S1)), both in proportion to current, so a fixed
* capacitor on IA1 holds the margin over the whole range.
XCC IA1 VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7

* follower bias
XIB IB  IB  VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IC 0.002 at 1.25 nA, mirror L >= 2 um
XFB N   IB  VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy of IB for the follower
XRB PB  IB  VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy of IB for the cascode gate diode
XPB PB  PB  VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IC 0.02 at 1.25 nA, VSG 0.8 V (pfet L=4 tt)
XPK VK  PB  VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy, VK stays below 1.1 V at ss

* line bypass
* VK to VSS and PB to VDD, so that a supply step does not move the
* cascode gates of the loop through the pfet source's drain capacitance.
XBK VSS VK  VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.5 pF MOS capacitor, VK about 0.8 V keeps it inverted
XBP VDD PB  VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.5 pF MOS capacitor, VSG 0.8 V keeps it inverted

.ends squarer
