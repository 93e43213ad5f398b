* ---------------------------------------------------------------------------
* cref.spice   3 pF VREF capacitor from MIM units
* ---------------------------------------------------------------------------
.subckt cref TOP BOT

* two 1.5 pF units
XC0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

.ends cref
