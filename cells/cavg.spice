* ---------------------------------------------------------------------------
* cavg.spice   100 pF averaging capacitor from MIM units
* ---------------------------------------------------------------------------
.subckt cavg TOP BOT

* twenty 5 pF units
* Repeated instances, because mult scales only the mismatch of the kit model.
XC00 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC01 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC02 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC03 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC04 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC05 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC06 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC07 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC08 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC09 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC10 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC11 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC12 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC13 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC14 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC15 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC16 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC17 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC18 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC19 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

.ends cavg
