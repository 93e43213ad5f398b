* ---------------------------------------------------------------------------
* vref.spice   class-AB buffer holding VREF at the IIN level
* ---------------------------------------------------------------------------
.subckt vref VDD VSS SENSE FORCE IB VCN VCP

* bias mirror
XB1   IB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1   L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ IB diode, 2.5 nA a unit, IC 0.009 (nfet L=4 tt)
XB2   IB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1   L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ second IB unit
XT1   TAIL  IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1   L=8   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ tail 1.25 nA, slow integrator sets the phase margin
XS2   VGN   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1   L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ returns the floating current
XS4   VGN   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1   L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ fixed pull, 10 nA in four units, covers 17.3 nA of pfet output
XS5   VGN   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1   L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ fixed pull unit
XS6   VGN   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1   L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ fixed pull unit
XS7   VGN   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1   L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ fixed pull unit
XS3   PB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1   L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ feeds the pfet bias diode
XPB   PB    PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1   L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ pfet bias diode, 2.5 nA
XPF   VGP   PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1   L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ floating current into the pfet line, 2.5 nA
XPR   VR    PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1   L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ reference stack current, 2.5 nA
XPN   VBN   PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.5 L=16  ad=0.145 as=0.145 pd=1.58 ps=1.58      $ nfet replica stack, 0.3 nA
XSC   VCF   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1   L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ local pfet cascode line
XSD   VCF   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1   L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ second unit, 5 nA in the cascode line diode
XSP   VBP   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=16  ad=0.145 as=0.145 pd=1.58 ps=1.58      $ pfet replica stack, 0.3 nA

* local pfet cascode line
XCF   VCF   VCF   VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.5 L=16  ad=0.145 as=0.145 pd=1.58 ps=1.58      $ VSG near 1.0 V at 5 nA (0.99 V at IC 0.6, pfet L=8 tt), leaves 0.15 V on the pfet mirrors at 17.3 nA

* input reference
XR2   VR    VR    VR1   VSS  sky130_fd_pr__nfet_01v8 W=8   L=1   ad=2.32 as=2.32 pd=16.58 ps=16.58      $ VGS 0.32 V at IC 0.0004 (nfet L=1 tt), puts IIN near 0.85 V
XR1   VR1   VR1   VSS   VSS  sky130_fd_pr__nfet_01v8 W=1   L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ VGS 0.42 V at 2.5 nA (nfet L=4 tt)

* class-AB replica diodes
XRN2  VBN   VBN   VN1   VSS  sky130_fd_pr__nfet_01v8 W=64  L=2   ad=18.56 as=18.56 pd=128.6 ps=128.6    $ 8x the floating nfet, gm/ID 27 /V at 0.3 nA (nfet L=2 tt)
XRN1  VN1   VN1   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4   L=2   ad=1.16 as=1.16 pd=8.58 ps=8.58        $ sets Iq near 6 pA with the line diode and XRN2
XRP1  VP1   VP1   VDD   VDD  sky130_fd_pr__pfet_01v8 W=80  L=2   ad=23.2 as=23.2 pd=160.6 ps=160.6      $ VSG 0.55 V at 0.3 nA (pfet L=2 tt), 1.4 V for the stack at ss_cold
XRP2  VBP   VBP   VP1   VDD  sky130_fd_pr__pfet_01v8 W=32  L=2   ad=9.28 as=9.28 pd=64.58 ps=64.58      $ 16x the floating pfet

* input stage
XM1   X     SENSE TAIL  VSS  sky130_fd_pr__nfet_01v8 W=4   L=2   ad=1.16 as=1.16 pd=8.58 ps=8.58        $ IC 0.0003, gm/ID 27 /V, G1 17 nS at 0.6 nA (nfet L=2 tt)
XM2   Y     VR    TAIL  VSS  sky130_fd_pr__nfet_01v8 W=4   L=2   ad=1.16 as=1.16 pd=8.58 ps=8.58        $ matches XM1
XL2   Y     Y     VDD   VDD  sky130_fd_pr__pfet_01v8 W=1   L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ load diode, IC 0.02 at 0.6 nA (pfet L=4 tt)
XL1   X     Y     VDD   VDD  sky130_fd_pr__pfet_01v8 W=1   L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ matches XL2
XCC   X     VDD   sky130_fd_pr__cap_mim_m3_1 W=44 L=44 $ integrator on X, referred to VDD like the push gates, 3.9 pF for 45 deg at 1 nA

* line driver
XM5A  VGN   X     VDD   VDD  sky130_fd_pr__pfet_01v8 W=4   L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58        $ push, 4x the load
XM5B  VGN   X     VDD   VDD  sky130_fd_pr__pfet_01v8 W=4   L=4   ad=1.16 as=1.16 pd=8.58 ps=8.58        $ push, 8x the load in all, 12 nA quiescent, gm/ID 18 /V (pfet L=4 tt)
XPY   NY    Y     VDD   VDD  sky130_fd_pr__pfet_01v8 W=1.5 L=2   ad=0.435 as=0.435 pd=3.58 ps=3.58      $ proportional path, 3x the reference branch
XNY   NY    NY    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1   L=2   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ proportional path mirror, gm/ID 26 /V at 1.9 nA (nfet L=2 tt)
XM6   VGN   NY    VSS   VSS  sky130_fd_pr__nfet_01v8 W=1   L=2   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ proportional pull, about 50 nS from SENSE sets the crossover

* floating class-AB control
XAN   VGP   VBN   VGN   VSS  sky130_fd_pr__nfet_01v8 W=8   L=2   ad=2.32 as=2.32 pd=16.58 ps=16.58      $ floating nfet, off while the nfet side conducts, carries 11 nA at -17.3 nA
XAP   VGN   VBP   VGP   VDD  sky130_fd_pr__pfet_01v8 W=2   L=2   ad=0.58 as=0.58 pd=4.58 ps=4.58        $ floating pfet, off while the pfet side conducts

* nfet line
XND   VGN   VGN   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=16  ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ line diode, half of the output, VGS 0.23 V at Iq keeps the line sinks saturated
XNO   NO    VGN   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=8   ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ output, IC 0.30 at 17.3 nA, gm/ID 24 /V at 1 nA (nfet L=8 tt), sigma 4.4%
XNOC  FORCE VCN   NO    VSS  sky130_fd_pr__nfet_01v8 W=2   L=1   ad=0.58 as=0.58 pd=4.58 ps=4.58        $ cascode, output and copy see the same drain

* pfet line
XPD   VGP   VGP   VDD   VDD  sky130_fd_pr__pfet_01v8 W=1   L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ line diode, half of the output
XPO   PO    VGP   VDD   VDD  sky130_fd_pr__pfet_01v8 W=1   L=2   ad=0.29 as=0.29 pd=2.58 ps=2.58        $ output, IC 0.27 at 17.3 nA, gm/ID 20 /V at 1 nA (pfet L=2 tt), sigma 8%
XPOC  FORCE VCF   PO    VDD  sky130_fd_pr__pfet_01v8 W=4   L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ cascode on the local line, copies see the same drain

* bias line bypass
XCB   VSS   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=10  L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58        $ NMOS bias line to VSS
XCP   VDD   PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=10  L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58        $ PMOS bias line to VDD
XCR   VSS   VR    VSS   VSS  sky130_fd_pr__nfet_01v8 W=10  L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58        $ reference to VSS
XCN   VSS   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8 W=10  L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58        $ replica line to VSS
XCV   VDD   VCF   VDD   VDD  sky130_fd_pr__pfet_01v8 W=10  L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58        $ local cascode line to VDD
XCQ   VDD   VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 W=10  L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58        $ replica line to VDD

.ends vref
