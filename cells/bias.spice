* ---------------------------------------------------------------------------
* bias.spice   bias splitter, cascode lines and start-up
* ---------------------------------------------------------------------------
.subckt bias VDD VSS IBIAS IBRECT IBVREF IBSQ IBLPF VCN VCP HOLD IBTRIM

* reference stack
XMNC0 IBIAS IBIAS na VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                       $ 5 nA at 1.2e-9 A/um as every nfet cascode here, so copies see VDS = VGS(MN0)
XMN0_0 na na VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ diode 0.31 nA unit, IC 0.0006, gm/ID 26 /V (nfet L=4 tt)
XMN0_1 na na VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ diode 0.31 nA unit, IC 0.0006, gm/ID 26 /V (nfet L=4 tt)
XMN0_2 na na VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ diode 0.31 nA unit, IC 0.0006, gm/ID 26 /V (nfet L=4 tt)
XMN0_3 na na VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ diode 0.31 nA unit, IC 0.0006, gm/ID 26 /V (nfet L=4 tt)
XMN0_4 na na VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ diode 0.31 nA unit, IC 0.0006, gm/ID 26 /V (nfet L=4 tt)
XMN0_5 na na VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ diode 0.31 nA unit, IC 0.0006, gm/ID 26 /V (nfet L=4 tt)
XMN0_6 na na VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ diode 0.31 nA unit, IC 0.0006, gm/ID 26 /V (nfet L=4 tt)
XMN0_7 na na VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ diode 0.31 nA unit, IC 0.0006, gm/ID 26 /V (nfet L=4 tt)
XMN0_8 na na VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ diode 0.31 nA unit, IC 0.0006, gm/ID 26 /V (nfet L=4 tt)
XMN0_9 na na VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ diode 0.31 nA unit, IC 0.0006, gm/ID 26 /V (nfet L=4 tt)
XMN0_10 na na VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ diode 0.31 nA unit, IC 0.0006, gm/ID 26 /V (nfet L=4 tt)
XMN0_11 na na VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ diode 0.31 nA unit, IC 0.0006, gm/ID 26 /V (nfet L=4 tt)
XMN0_12 na na VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ diode 0.31 nA unit, IC 0.0006, gm/ID 26 /V (nfet L=4 tt)
XMN0_13 na na VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ diode 0.31 nA unit, IC 0.0006, gm/ID 26 /V (nfet L=4 tt)
XMN0_14 na na VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ diode 0.31 nA unit, IC 0.0006, gm/ID 26 /V (nfet L=4 tt)
XMN0_15 na na VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ diode 0.31 nA unit, IC 0.0006, gm/ID 26 /V (nfet L=4 tt)

* nfet copy into pfet diode
XMN1_0 n1 na VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ 2.5 nA copy 0.31 nA unit, IC 0.0006, gm/ID 26 /V (nfet L=4 tt)
XMN1_1 n1 na VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ 2.5 nA copy 0.31 nA unit, IC 0.0006, gm/ID 26 /V (nfet L=4 tt)
XMN1_2 n1 na VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ 2.5 nA copy 0.31 nA unit, IC 0.0006, gm/ID 26 /V (nfet L=4 tt)
XMN1_3 n1 na VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ 2.5 nA copy 0.31 nA unit, IC 0.0006, gm/ID 26 /V (nfet L=4 tt)
XMN1_4 n1 na VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ 2.5 nA copy 0.31 nA unit, IC 0.0006, gm/ID 26 /V (nfet L=4 tt)
XMN1_5 n1 na VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ 2.5 nA copy 0.31 nA unit, IC 0.0006, gm/ID 26 /V (nfet L=4 tt)
XMN1_6 n1 na VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ 2.5 nA copy 0.31 nA unit, IC 0.0006, gm/ID 26 /V (nfet L=4 tt)
XMN1_7 n1 na VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ 2.5 nA copy 0.31 nA unit, IC 0.0006, gm/ID 26 /V (nfet L=4 tt)
XMNC1 pg IBIAS n1 VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ 2.5 nA at 1.2e-9 A/um, VGS 0.37 V (nfet L=1 tt), narrow to keep pg light

* nfet copy into VCP generator
XMN2_0 n2 na VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ 0.625 nA copy 0.31 nA unit, IC 0.0006, gm/ID 26 /V (nfet L=4 tt)
XMN2_1 n2 na VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ 0.625 nA copy 0.31 nA unit, IC 0.0006, gm/ID 26 /V (nfet L=4 tt)
XMNC2 VCP IBIAS n2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58                     $ 0.625 nA at 1.2e-9 A/um, VGS 0.37 V (nfet L=1 tt)

* pfet diode
XMP0_0 p0 pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ diode 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMP0_1 p0 pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ diode 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMP0_2 p0 pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ diode 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMP0_3 p0 pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ diode 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMP0_4 p0 pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ diode 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMP0_5 p0 pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ diode 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMP0_6 p0 pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ diode 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMP0_7 p0 pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ diode 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMPC0 pg VCP p0 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58                       $ 2.5 nA at 2e-10 A/um, VSG 0.57 V + body (pfet L=0.5 tt), 0.19 V left below

* IBRECT output
XMIBRECT_0 pr pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBRECT_1 pr pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBRECT_2 pr pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBRECT_3 pr pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBRECT_4 pr pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBRECT_5 pr pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBRECT_6 pr pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBRECT_7 pr pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBRECT_8 pr pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBRECT_9 pr pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBRECT_10 pr pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                      $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBRECT_11 pr pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                      $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBRECT_12 pr pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                      $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBRECT_13 pr pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                      $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBRECT_14 pr pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                      $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBRECT_15 pr pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                      $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBRECT_C IBRECT VCP pr VDD sky130_fd_pr__pfet_01v8 W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58              $ 5 nA at 2e-10 A/um, VSG 0.57 V + body (pfet L=0.5 tt), small drain for ramp pickup

* IBVREF output
XMIBVREF_0 pv pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBVREF_1 pv pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBVREF_2 pv pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBVREF_3 pv pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBVREF_4 pv pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBVREF_5 pv pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBVREF_6 pv pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBVREF_7 pv pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBVREF_8 pv pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBVREF_9 pv pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBVREF_10 pv pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                      $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBVREF_11 pv pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                      $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBVREF_12 pv pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                      $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBVREF_13 pv pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                      $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBVREF_14 pv pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                      $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBVREF_15 pv pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                      $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBVREF_C IBVREF VCP pv VDD sky130_fd_pr__pfet_01v8 W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58              $ 5 nA at 2e-10 A/um, VSG 0.57 V + body (pfet L=0.5 tt), small drain for ramp pickup

* IBSQ output
XMIBSQ_0 ps pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                         $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBSQ_1 ps pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                         $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBSQ_2 ps pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                         $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBSQ_3 ps pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                         $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBSQ_C IBSQ VCP ps VDD sky130_fd_pr__pfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58                   $ 1.25 nA at 2e-10 A/um, VSG 0.57 V + body (pfet L=0.5 tt), small drain for ramp pickup

* IBLPF output
XMIBLPF_0 pl pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBLPF_1 pl pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBLPF_C IBLPF VCP pl VDD sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58                   $ 0.625 nA at 2e-10 A/um, VSG 0.57 V + body (pfet L=0.5 tt), small drain for ramp pickup

* IBTRIM output
XMIBTRIM_0 pt pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBTRIM_1 pt pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBTRIM_2 pt pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBTRIM_3 pt pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBTRIM_4 pt pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBTRIM_5 pt pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBTRIM_6 pt pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBTRIM_7 pt pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMIBTRIM_C IBTRIM VCP pt VDD sky130_fd_pr__pfet_01v8 W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58              $ 2.5 nA at 2e-10 A/um, as XMIBRECT_C

* VCN generator feed
XMVCN_0 pn pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMVCN_1 pn pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ 0.31 nA unit, IC 0.005, gm/ID 22 /V (pfet L=4 tt)
XMVCN_C VCN VCP pn VDD sky130_fd_pr__pfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58                       $ 0.625 nA at 2e-10 A/um, VSG 0.57 V + body (pfet L=0.5 tt), small drain for ramp pickup

* VCN stack
XMVN1 vn1 vn1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58                          $ 0.625 nA at 1.6e-10 A/um, VGS 0.30 V (nfet L=4 tt)
XMVN2 VCN VCN vn1 VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58                          $ same density, VGS 0.35 V with body, VCN near 0.65 V

* VCP generator
XMVP_0 vp1 VCP VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58                 $ three in series act as L=60, VSG 0.88 V at 0.625 nA (pfet L=8 tt 1e-9 A/um, 0.85 V)
XMVP_1 vp2 VCP vp1 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58                 $ middle third of the L=60 diode
XMVP_2 VCP VCP vp2 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58                 $ upper third of the L=60 diode

* start-up detector
* Keep S free of a latch. S compares a pg copy with an na copy. A pull-up
* gated by K once made S bistable, and the converter's operating point then
* failed to converge from the zero start.
XMSD sd pg VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ weak copy, charges S only once pg is near its level
XMSDC S VCP sd VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ holds the kick until VCP is down too
XMSI_P K S VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ long channel, leakage below 1 pA at ff_hot
XMSI_N K S VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ long channel, leakage below 1 pA at ff_hot
XMSK S na VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58                         $ 29 pA at tt, well below the XMSD chain, so S rests 3 mV under VDD once pg is up
XMSJ_P KB K VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                     $ full-swing gate for the pull-up kicks
XMSJ_N KB K VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                     $ full-swing gate for the pull-up kicks
XMSC VSS S VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=10 ad=1.74 as=1.74 pd=12.58 ps=12.58                          $ 0.5 pF on S holds the kick until the pg copy has charged it

* filter hold
* HOLD is high from the supply ramp until a weak copy of the settled bias
* has charged D past the inverter threshold. The charge path opens only once
* the kick is off, so the delay of about 1.1 ms runs from the end of the kick
* and not from power-up. D is given no path to VSS, because with a reset
* device on D, even one held off, the converter's operating point did not
* converge at ss_cold.
XMHS hs K VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ off while K is high, minimum size as it passes only 0.31 nA
XMHD hd pg hs VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ 0.31 nA unit, charges D once pg is at its level
XMHDC D VCP hd VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   $ waits for VCP as well
XMHC D VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16                                                            $ 0.5 pF, 1.1 ms from the kick, so HOLD falls 0.2 ms after the late second kick at ff_hot has settled
XMHI_P HOLD D VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                 $ long channel limits the crossing current of the slow edge
XMHI_N HOLD D VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                 $ long channel limits the crossing current of the slow edge

* start-up kick
XMK1 pg K VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                       $ pulls the pfet mirror gate down
XMK2 VCP K VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ pulls VCP down
XMK3 VCN KB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                            $ pulls VCN up
XMK4 IBIAS KB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   $ pulls the reference stack up

* bypass capacitors
XCBP_0 VDD pg VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58                        $ pg to VDD, 0.84 pF of oxide
XCBV_0 VDD VCP VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58                       $ VCP to VDD, 0.84 pF of oxide
XCBV_1 VDD VCP VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58                       $ VCP to VDD, 0.84 pF of oxide
XCBN_0 VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58                       $ VCN to VSS, 0.84 pF of oxide
XCBN_1 VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58                       $ VCN to VSS, 0.84 pF of oxide
XCBR_0 VSS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58                     $ IBIAS to VSS, 0.84 pF of oxide
XCBA_0 VSS na VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58                        $ na to VSS, 0.84 pF of oxide

.ends bias
