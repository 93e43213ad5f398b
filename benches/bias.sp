* bias splitter testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.option abstol=1e-15 gmin=1e-15

* ---------------------------------------------------------------------------
* supply and reference
* ---------------------------------------------------------------------------
VDD vdd 0 dc {vdd} pwl(0 0 1m {vdd}) ac 1
IREF 0 ibias dc 5n
RREF ibias 0 100g

XDUT vdd 0 ibias ibrect ibvref ibsq iblpf vcn vcp hold ibtrim bias

* ---------------------------------------------------------------------------
* block inputs: own nfet diodes behind 0 V ammeters
* ---------------------------------------------------------------------------
VMRECT ibrect lrect 0
XLRECT lrect lrect 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
VMVREF ibvref lvref 0
XLVREF lvref lvref 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
VMSQ ibsq lsq 0
XLSQ lsq lsq 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
VMLPF iblpf llpf 0
XLLPF llpf llpf 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
VMTRIM ibtrim ltrim 0
XLTRIM ltrim ltrim 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
CHOLD hold 0 60f

* ---------------------------------------------------------------------------
* cascode headroom probes at 0.3 and 17.3 nA
* ---------------------------------------------------------------------------
* Each probe is a cascode of the size a block would use, fed at its source by
* an ideal current; the source voltage is what is left for the device below.
XNCLO vnd vcn nclo 0 sky130_fd_pr__nfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
INCLO nclo 0 dc 0.3n
XNCHI vnd vcn nchi 0 sky130_fd_pr__nfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
INCHI nchi 0 dc 17.3n
VND vnd 0 dc 0.9
XPCLO vpd vcp pclo vdd sky130_fd_pr__pfet_01v8 W=48 L=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
IPCLO vdd pclo dc 0.3n
XPCHI vpd vcp pchi vdd sky130_fd_pr__pfet_01v8 W=48 L=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
IPCHI vdd pchi dc 17.3n
VPD vpd 0 dc 0.9

.control
set num_threads=1

* operating point
op
let ir = i(vmrect) * 1e9
let iv = i(vmvref) * 1e9
let is = i(vmsq) * 1e9
let il = i(vmlpf) * 1e9
let er = abs(ir / 5 - 1) * 100
let ev = abs(iv / 5 - 1) * 100
let es = abs(is / 1.25 - 1) * 100
let el = abs(il / 0.625 - 1) * 100
let err = er
if ev > err
  let err = ev
end
if es > err
  let err = es
end
if el > err
  let err = el
end
let vcn_v = v(vcn)
let vcp_drop = v(vdd) - v(vcp)
let ncas_lo_mv = v(nclo) * 1000
let ncas_hi_mv = v(nchi) * 1000
let pcas_lo_mv = (v(vdd) - v(pclo)) * 1000
let pcas_hi_mv = (v(vdd) - v(pchi)) * 1000
let pvds_mv = vecmin(v(vdd) - v(xdut.pr)) * 1000
if v(vdd) - v(xdut.p0) < pvds_mv / 1000
  let pvds_mv = (v(vdd) - v(xdut.p0)) * 1000
end
if v(vdd) - v(xdut.pl) < pvds_mv / 1000
  let pvds_mv = (v(vdd) - v(xdut.pl)) * 1000
end
echo "pmirror_vds_mv = $&pvds_mv"
let supply_na = -i(vdd) * 1e9 - ir - iv - is - il - 17.6
echo "ibrect_na = $&ir"
echo "ibvref_na = $&iv"
echo "ibsq_na = $&is"
echo "iblpf_na = $&il"
echo "err_pct = $&err"
echo "vcn_v = $&vcn_v"
echo "vcp_drop_v = $&vcp_drop"
echo "ncas_lo_mv = $&ncas_lo_mv"
echo "ncas_hi_mv = $&ncas_hi_mv"
echo "pcas_lo_mv = $&pcas_lo_mv"
echo "pcas_hi_mv = $&pcas_hi_mv"
echo "own_na = $&supply_na"

* bypass: each line against VDD at 1 MHz
ac lin 1 1meg 1meg
let pg_follow = abs(v(xdut.pg))
let vcp_follow = abs(v(vcp))
let vcn_couple = abs(v(vcn))
let na_couple = abs(v(xdut.na))
echo "pg_follow = $&pg_follow"
echo "vcp_follow = $&vcp_follow"
echo "vcn_couple = $&vcn_couple"
echo "na_couple = $&na_couple"

* start-up from a 1 ms supply ramp, every node from zero
save i(vmrect) i(vmvref) i(vmsq) i(vmlpf) v(hold) i(vmtrim) v(vdd) v(xdut.s) v(xdut.k) v(vcn) v(vcp) v(xdut.pg) v(xdut.d)
save @m.xdut.xmk1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmk2.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xmk3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmk4.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xmsd.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmsi_p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmsj_p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmsk.msky130_fd_pr__nfet_01v8[id]
tran 1u 3m uic
let n = length(time) - 1
let fr = i(vmrect)[n]
let fv = i(vmvref)[n]
let fs = i(vmsq)[n]
let fl = i(vmlpf)[n]
let bad = (abs(i(vmrect) / fr - 1) gt 0.01) + (abs(i(vmvref) / fv - 1) gt 0.01)
let bad = bad + (abs(i(vmsq) / fs - 1) gt 0.01) + (abs(i(vmlpf) / fl - 1) gt 0.01)
let tbad = vecmax(time * (bad gt 0))
let start_us = tbad * 1e6
let ik = abs(@m.xdut.xmk1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xmk2.msky130_fd_pr__nfet_01v8[id])
let ik = ik + abs(@m.xdut.xmk3.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmk4.msky130_fd_pr__pfet_01v8[id])
let ik = ik + abs(@m.xdut.xmsd.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmsi_p.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmsj_p.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmsk.msky130_fd_pr__nfet_01v8[id])
let startup_pa = ik[n] * 1e12
echo "start_us = $&start_us"
echo "startup_pa = $&startup_pa"
* filter hold: released after the bias has settled
* The release is taken at half the final supply, because HOLD swings from
* rail to rail and a fixed level sits off centre at 1.62 V and at 1.98 V.
let hold_trip = v(vdd)[n] / 2
meas tran hold_fall when v(hold)=$&hold_trip fall=last
let hold_release_us = hold_fall * 1e6
let hold_margin_us = hold_release_us - start_us
let ibtrim_na = i(vmtrim)[n] * 1e9
echo "hold_release_us = $&hold_release_us"
echo "hold_margin_us = $&hold_margin_us"
echo "ibtrim_na = $&ibtrim_na"
wrdata startup.txt i(vmrect) i(vmvref) i(vmsq) i(vmlpf) v(vdd) v(xdut.s) v(xdut.k) v(vcn) v(vcp) v(xdut.pg) v(hold) v(xdut.d)
.endc
.end
