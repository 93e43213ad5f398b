* ---------------------------------------------------------------------------
* lpf.spice   first-order log-domain current-mode low-pass filter
* ---------------------------------------------------------------------------
.subckt lpf VDD VSS ISQ OUT CAP IB VCN VCP HOLD

* input mirror
XPI ISQ ISQ VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ IC 0.06 at 30 nA, VSG 0.75 V keeps ISQ near VDD - 0.6 (pfet L=4 tt)
XPC TC  ISQ VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 copy, same unit as XPG so their drain errors cancel

* output device and copy
* CAP holds V(GC), so IOUT = Is exp(V(CAP)/(n UT)).
XMD KD  CAP VSS VSS sky130_fd_pr__nfet_01v8 W=14 L=4 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ IC 0.008 at 30 nA, gm/ID 25 /V (nfet L=4 tt)
XMC KC  CAP VSS VSS sky130_fd_pr__nfet_01v8 W=14 L=4 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ matches XMD
XKO OUT VCN KD  VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, IC 0.007 at 30 nA (nfet L=1 tt)
XKF FB  VCN KC  VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XKO
XPF FB  FB  VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same unit as XPI
XPG TB  FB  VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same unit as XPC

* divider loop
* IY = ISQ x I0 / IOUT. At rest both gate-coupled pairs carry I0 and IOUT,
* so the level-dependent source slope of the kit model cancels.
XA  DA  TB  S1  VSS sky130_fd_pr__nfet_01v8 W=28 L=2 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ IC 0.001 at 30 nA, gm/ID 26 /V (nfet L=2 tt)
XB  DB  TB  S2  VSS sky130_fd_pr__nfet_01v8 W=28 L=2 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ same unit as XA
XC  DC  TC  S2  VSS sky130_fd_pr__nfet_01v8 W=28 L=2 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ same unit as XA
XD  DD  TC  S1  VSS sky130_fd_pr__nfet_01v8 W=28 L=2 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ same unit as XA

* loop cascodes
XKA TA  VK  DA  VSS sky130_fd_pr__nfet_01v8 W=28 L=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ IC 0.001 at 30 nA (nfet L=1 tt)
XKB TB  VK  DB  VSS sky130_fd_pr__nfet_01v8 W=28 L=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ same unit as XKA
XKC TC  VK  DC  VSS sky130_fd_pr__nfet_01v8 W=28 L=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ same unit as XKA
XKD TY  VK  DD  VSS sky130_fd_pr__nfet_01v8 W=28 L=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ same unit as XKA
* Keep XKR at W=0.5. The ss card's W=0.42 L=20 bin has a negative Pclm and
* returns NaN with the model check off, which left no operating point.
XKR VK  VK  S2  VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ IC 0.02 at I0, puts the loop drains 0.13 to 0.2 V above S2

* loop sources
XS2 S2  S2  VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ carries IOUT + ISQ + I0, S2 at most 0.4 V at 60 nA (nfet L=2 tt)
XF  VDD TA  N   VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ IC 0.003 at I0, lifts TA 0.5 V above S1 (nfet L=8 tt)
XS1 S1  N   VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow to raise N, IC 0.01 at 5 nA (nfet L=2 tt)

* integrator
* The IY mirror is cascoded from VCP. The I0 sink sits straight on CAP,
* because CAP (0.15 to 0.45 V) is below any source level that VCN gives a
* cascode, and a cascode left in triode there stalls the operating point.
XPY PY  TY  VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ IC 0.02 at I0 (pfet L=8 tt)
XQY TY  VCP PY  VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, IC 0.005 at 5 nA (pfet L=1 tt)
XPZ PZ  TY  VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy of IY into CAP
XQZ CAP VCP PZ  VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit as XQY
XIZ CAP IB  VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ I0 sink, IC 0.006 (nfet L=8 tt)

* start-up clamp
* HOLD stays at VDD until the splitter has started, so CAP starts from VSS
* and the loop rises from below. Two long devices in series keep the leakage
* into CAP at a few fA once HOLD is low, even at ff_hot.
XCL1 CAP HOLD CL  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sinks the ramp's charge, several uA with HOLD at VDD
XCL2 CL  HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stacked, VGS below zero on XCL1 when off

* output line preset
* With CAP at VSS the output and FB mirror lines would rise to VDD, and on
* release IOUT would need ms to pull them back while CAP overshoots. During
* HOLD each line carries a 3 nA preset instead, so its current starts above
* IOUT and decays onto it, and IFB never lags IOUT. The preset is kept small
* so that the trim line has only a few nA to follow.
XHO1 OUT  HOLD HO  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, off once HOLD falls
XHO2 HO   IB   VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ ten I0 units, 3 nA
XHF1 FB   HOLD HF  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, off once HOLD falls
XHF2 HF   IB   VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ ten I0 units, 3 nA

* bias mirror
XI1 IB  IB  VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the IB diode, drain near CAP like the I0 sink
XI2 IB  IB  VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the IB diode, unit of I0
XKP PB  VCN NP  VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, IC 0.01 at I0 (nfet L=2 tt)
XIP NP  IB  VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ I0 for the pfet sources
XIF N   IB  VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ I0 follower bias
XPB QB  PB  VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit as XPY
XQB PB  VCP QB  VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit as XQY
XPA QA  PB  VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ I0 into the loop
XQA TA  VCP QA  VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit as XQY
XPK VK  PB  VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ I0 into the cascode gate diode

.ends lpf
