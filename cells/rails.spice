* ---------------------------------------------------------------------------
* rails.spice   inverter rail and class-AB bias lines of both conveyors
* ---------------------------------------------------------------------------
.subckt rails VDD VSS IBA IBB VH VT VBN

* reference diodes
XBA1  IBA   IBA   VSS   VSS  sky130_fd_pr__nfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ IBRECT diode, 2.5 nA a unit
XBA2  IBA   IBA   VSS   VSS  sky130_fd_pr__nfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ second unit
XBB1  IBB   IBB   VSS   VSS  sky130_fd_pr__nfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ IBVREF diode, 2.5 nA a unit
XBB2  IBB   IBB   VSS   VSS  sky130_fd_pr__nfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ second unit
XS3   PB    IBA   VSS   VSS  sky130_fd_pr__nfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ 2.5 nA into the pfet bias diode
XPB   PB    PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58         $ pfet bias diode, 2.5 nA

* ---------------------------------------------------------------------------
* Inverter rail and trip point
* ---------------------------------------------------------------------------
* The replica nfet takes 5 nA at VT, which is then the trip point of every
* inverter on the rail. The feed XHF is servoed until the replica pfet
* carries the same 5 nA from VH, so VH is stiff at DC while the bypasses
* hold it at the loops' crossover.
XTB   VT    PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=2    L=4   ad=0.58 as=0.58 pd=4.58 ps=4.58         $ 5 nA into the replica nfet
XRIN  VT    VT    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.5  L=4   ad=0.145 as=0.145 pd=1.58 ps=1.58       $ quarter of a conveyor's inverter nfet, so each conveyor's inverter takes about 14 nA
XRIP  VX    VT    VH    VDD  sky130_fd_pr__pfet_01v8 W=4    L=1   ad=1.16 as=1.16 pd=8.58 ps=8.58         $ quarter of a conveyor's inverter pfet
XXS   VX    IBB   VSS   VSS  sky130_fd_pr__nfet_01v8 W=2    L=4   ad=0.58 as=0.58 pd=4.58 ps=4.58         $ 5 nA against the replica pfet
XHF   VH    VX    VDD   VDD  sky130_fd_pr__pfet_01v8 W=10   L=4   ad=2.9 as=2.9 pd=20.58 ps=20.58         $ rail feed, 25 nA at idle

* ---------------------------------------------------------------------------
* Class-AB line
* ---------------------------------------------------------------------------
* VBN stacks a follower replica and a replica of the sink's common-gate
* device from VT, so that follower current times common-gate current is
* held near a fixed square at every corner, all in nfets.
XIR2  VBN   PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=16  ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ about 0.26 nA from the pfet bias diode
XGN2  VBN   VBN   GN1   VSS  sky130_fd_pr__nfet_01v8 W=100  L=0.5 ad=29 as=29 pd=200.58 ps=200.58       $ 50 units of the common-gate device XQ at 0.26 nA
XGN1  GN1   GN1   VT    VSS  sky130_fd_pr__nfet_01v8 W=100  L=0.5 ad=29 as=29 pd=200.58 ps=200.58       $ 25 follower pairs, source at the trip point: Iq about 15 pA (tt)

* bypass
XCA   VSS   IBA   VSS   VSS  sky130_fd_pr__nfet_01v8 W=10   L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58         $ NMOS bias line to VSS
XCB   VSS   IBB   VSS   VSS  sky130_fd_pr__nfet_01v8 W=10   L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58         $ NMOS bias line to VSS
XCP   VDD   PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=10   L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58         $ PMOS bias line to VDD
XCH1  VSS   VH    VSS   VSS  sky130_fd_pr__nfet_01v8 W=20   L=20  ad=5.8 as=5.8 pd=40.58 ps=40.58         $ rail bypass, about 3 pF
XCT   VSS   VT    VSS   VSS  sky130_fd_pr__nfet_01v8 W=10   L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58         $ trip point to VSS
XCX   VDD   VX    VDD   VDD  sky130_fd_pr__pfet_01v8 W=10   L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58         $ servo integrator, to VDD as the feed's gate
XCN   VSS   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8 W=10   L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58         $ VBN to VSS

.ends rails
