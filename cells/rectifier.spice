* ---------------------------------------------------------------------------
* rectifier.spice   class-AB current-mode full-wave rectifier
* ---------------------------------------------------------------------------
.subckt rectifier VDD VSS SENSE FORCE ABS1 ABS2 IB VCN VCP

* bias mirror
XB1   IB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1   L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ IB diode, half of 5 nA, IC 0.001 (nfet L=4 tt)
XB2   IB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1   L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ second unit, one unit = 2.5 nA
XT1   TAIL  IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1   L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ tail unit, 2.5 nA
XT2   TAIL  IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1   L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ tail unit
XT3   TAIL  IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1   L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ tail unit
XT4   TAIL  IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1   L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ tail unit
XS2   VGN   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1   L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ line sink, returns the floating current
XS3   PB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1   L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ feeds the pfet bias diode
XPB   PB    PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1   L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ pfet bias diode, 2.5 nA, IC 0.15 (pfet L=4 tt)
XPF   VGP   PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1   L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ floating current source into the pfet line
XPR   VR    PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1   L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ reference stack current
XPN   VBN   PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.5 L=16  ad=0.145 as=0.145 pd=1.58 ps=1.58      $ nfet replica stack, 0.3 nA
XSP   VBP   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=16  ad=0.145 as=0.145 pd=1.58 ps=1.58      $ pfet replica stack, 0.3 nA

* input reference
XR2   VR    VR    VR1   VSS  sky130_fd_pr__nfet_01v8 W=8   L=1   ad=2.32 as=2.32 pd=16.58 ps=16.58      $ two nfet VGS put IIN near 0.75 V
XR1   VR1   VR1   VSS   VSS  sky130_fd_pr__nfet_01v8 W=1   L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ VGS 0.37 V at 2.5 nA (nfet L=4 tt)

* class-AB replica diodes
XRN2  VBN   VBN   VN1   VSS  sky130_fd_pr__nfet_01v8 W=32  L=2   ad=9.28 as=9.28 pd=64.58 ps=64.58      $ 4x the floating nfet, sets Iq near 5 pA
XRN1  VN1   VN1   VSS   VSS  sky130_fd_pr__nfet_01v8 W=20  L=2   ad=5.8 as=5.8 pd=40.58 ps=40.58        $ 8x the line diode
XRP1  VP1   VP1   VDD   VDD  sky130_fd_pr__pfet_01v8 W=40  L=2   ad=11.6 as=11.6 pd=80.58 ps=80.58      $ 8x the line diode, VSG 0.58 V at 40 pA/um (pfet L=2 tt)
XRP2  VBP   VBP   VP1   VDD  sky130_fd_pr__pfet_01v8 W=32  L=2   ad=9.28 as=9.28 pd=64.58 ps=64.58      $ 8x the floating pfet

* input stage
XM1   X     SENSE TAIL  VSS  sky130_fd_pr__nfet_01v8 W=4   L=2   ad=1.16 as=1.16 pd=8.58 ps=8.58        $ gm/ID 26 /V at 7.5 nA, G1 near 190 nS (nfet L=2 tt)
XM2   Y     VR    TAIL  VSS  sky130_fd_pr__nfet_01v8 W=4   L=2   ad=1.16 as=1.16 pd=8.58 ps=8.58        $ matches XM1
XL2   Y     Y     VDD   VDD  sky130_fd_pr__pfet_01v8 W=3   L=4   ad=0.87 as=0.87 pd=6.58 ps=6.58        $ load diode, IC 0.02 at 7.5 nA (pfet L=4 tt)
XL1   X     Y     VDD   VDD  sky130_fd_pr__pfet_01v8 W=3   L=4   ad=0.87 as=0.87 pd=6.58 ps=6.58        $ load, matches XL2
XCC   X     SENSE sky130_fd_pr__cap_mim_m3_1 W=17 L=17 $ Miller integrator, sets damping with G1 and G2

* line driver
XM5A  VGN   X     VDD   VDD  sky130_fd_pr__pfet_01v8 W=3   L=4   ad=0.87 as=0.87 pd=6.58 ps=6.58        $ push, 2x the load, 10 nA quiescent, expands as X falls
XM5B  VGN   X     VDD   VDD  sky130_fd_pr__pfet_01v8 W=3   L=4   ad=0.87 as=0.87 pd=6.58 ps=6.58        $ second push unit
XPY1  NY    Y     VDD   VDD  sky130_fd_pr__pfet_01v8 W=3   L=4   ad=0.87 as=0.87 pd=6.58 ps=6.58        $ pull path, copies the reference branch
XPY2  NY    Y     VDD   VDD  sky130_fd_pr__pfet_01v8 W=3   L=4   ad=0.87 as=0.87 pd=6.58 ps=6.58        $ second pull unit, 10 nA quiescent, 20 nA at full swing
XNY   NY    NY    VSS   VSS  sky130_fd_pr__nfet_01v8 W=2   L=2   ad=0.58 as=0.58 pd=4.58 ps=4.58        $ pull mirror diode
XM6   VGN   NY    VSS   VSS  sky130_fd_pr__nfet_01v8 W=2   L=2   ad=0.58 as=0.58 pd=4.58 ps=4.58        $ pull, sinks up to 20 nA from the nfet line

* floating class-AB control
XAN   VGP   VBN   VGN   VSS  sky130_fd_pr__nfet_01v8 W=4   L=2   ad=1.16 as=1.16 pd=8.58 ps=8.58        $ 1.25 nA quiescent, off when the nfet side conducts
XAP   VGN   VBP   VGP   VDD  sky130_fd_pr__pfet_01v8 W=2   L=2   ad=0.58 as=0.58 pd=4.58 ps=4.58        $ 1.25 nA quiescent, off when the pfet side conducts

* nfet line
XND   VGN   VGN   VSS   VSS  sky130_fd_pr__nfet_01v8 W=1   L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ line diode, IC 0.03 at 17.3 nA (nfet L=2 tt)
XNO   NO    VGN   VSS   VSS  sky130_fd_pr__nfet_01v8 W=1   L=2   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ output, sinks positive Iin
XNOC  FORCE VCN   NO    VSS  sky130_fd_pr__nfet_01v8 W=2   L=1   ad=0.58 as=0.58 pd=4.58 ps=4.58        $ cascode, copies see the same drain
XNC   NC    VGN   VSS   VSS  sky130_fd_pr__nfet_01v8 W=1   L=2   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ positive half copy
XNCC  FOLD  VCN   NC    VSS  sky130_fd_pr__nfet_01v8 W=2   L=1   ad=0.58 as=0.58 pd=4.58 ps=4.58        $ cascode

* pfet line
XPD   VGP   VGP   VDD   VDD  sky130_fd_pr__pfet_01v8 W=2   L=4   ad=0.58 as=0.58 pd=4.58 ps=4.58        $ line diode, IC 0.07 at 17.3 nA (pfet L=2 tt)
XPO   FORCE VGP   VDD   VDD  sky130_fd_pr__pfet_01v8 W=2   L=2   ad=0.58 as=0.58 pd=4.58 ps=4.58        $ output, sources negative Iin
XPC1  ABS1  VGP   VDD   VDD  sky130_fd_pr__pfet_01v8 W=2   L=2   ad=0.58 as=0.58 pd=4.58 ps=4.58        $ negative half copy to ABS1
XPC2  ABS2  VGP   VDD   VDD  sky130_fd_pr__pfet_01v8 W=2   L=2   ad=0.58 as=0.58 pd=4.58 ps=4.58        $ negative half copy to ABS2

* positive half fold
XFD   FOLD  FOLD  VDD   VDD  sky130_fd_pr__pfet_01v8 W=2   L=2   ad=0.58 as=0.58 pd=4.58 ps=4.58        $ fold diode, line kept small for speed
XF1   ABS1  FOLD  VDD   VDD  sky130_fd_pr__pfet_01v8 W=2   L=2   ad=0.58 as=0.58 pd=4.58 ps=4.58        $ positive half to ABS1
XF2   ABS2  FOLD  VDD   VDD  sky130_fd_pr__pfet_01v8 W=2   L=2   ad=0.58 as=0.58 pd=4.58 ps=4.58        $ positive half to ABS2

* bias line bypass
XCB   VSS   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=10  L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58        $ NMOS bias line to VSS
XCP   VDD   PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=10  L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58        $ PMOS bias line to VDD
XCR   VSS   VR    VSS   VSS  sky130_fd_pr__nfet_01v8 W=10  L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58        $ reference to VSS
XCN   VSS   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8 W=10  L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58        $ replica line to VSS
XCQ   VDD   VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 W=10  L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58        $ replica line to VDD

.ends rectifier
