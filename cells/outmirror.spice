* ---------------------------------------------------------------------------
* outmirror.spice   output mirror with feedback and replica copies
* ---------------------------------------------------------------------------
.subckt outmirror VDD VSS IN IFB IREP VCP

* input diode
XMD_0 dd IN VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ half of a 32/4 device, 64 um2, IC 0.013 at 13 nA (pfet L=4 tt)
XMD_1 dd IN VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ half of a 32/4 device, 64 um2, IC 0.013 at 13 nA (pfet L=4 tt)
XMDC IN VCP dd VDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58                    $ 13 nA at 6.5e-10 A/um, VSG 0.62 V + body (pfet L=0.5 tt)

* feedback copy
XMF_0 fd IN VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ half of a 32/4 device, 64 um2, IC 0.013 at 13 nA (pfet L=4 tt)
XMF_1 fd IN VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ half of a 32/4 device, 64 um2, IC 0.013 at 13 nA (pfet L=4 tt)
XMFC IFB VCP fd VDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58                   $ as MDC, so the copy sees the diode's VDS

* replica copy
XMR_0 rd IN VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ half of a 32/4 device, 64 um2, IC 0.013 at 13 nA (pfet L=4 tt)
XMR_1 rd IN VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ half of a 32/4 device, 64 um2, IC 0.013 at 13 nA (pfet L=4 tt)
XMRC IREP VCP rd VDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58                  $ as MDC, so the copy sees the diode's VDS

.ends outmirror
