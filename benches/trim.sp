* output mirror and trim mirror testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/outmirror.spice
.include ../cells/trim.spice
.option abstol=1e-15 gmin=1e-15

* ---------------------------------------------------------------------------
* supply and bias
* ---------------------------------------------------------------------------
VDD vdd 0 dc {vdd}
IREF 0 ibias dc 5n
RREF ibias 0 100g
XBIAS vdd 0 ibias brect bvref bsq blpf vcn vcp hold btrim bias
XLRECT brect brect 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLVREF bvref bvref 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLSQ bsq bsq 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLLPF blpf blpf 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* device under test
* ---------------------------------------------------------------------------
* The filter's sink is an ideal current here, so the loop gain ratios below
* are referred to exactly the current drawn from IN.
IIN in 0 dc 1n ac 1
XOM vdd 0 in ifb irep vcp outmirror
VMFB ifb lfb 0
XLFB lfb lfb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTRIM vdd 0 irep iout t5 t4 t3 t2 t1 t0 vcn vcp btrim trim
VOUT iout 0 dc 0.6
* trim code as one swept source, decoded into static levels
VCODE code 0 dc 0
BT5 t5 0 v = v(vdd) * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
BT4 t4 0 v = v(vdd) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
BT3 t3 0 v = v(vdd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
BT2 t2 0 v = v(vdd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
BT1 t1 0 v = v(vdd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
BT0 t0 0 v = v(vdd) * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))

.control
set num_threads=1

* gain at every code, 1 nA and 10 nA from IN
save v(vdd) i(vout) i(vmfb)
dc vcode 0 63 1 iin 1n 10n 9n
let vd = v(vdd)[0]
let worst_dnl = 0
let j = 0
while j < 2
  let iin = 1e-9 + 9e-9 * j
  let base = 64 * j
  let g = i(vout)[base,base + 63] / iin
  let lsb = (g[63] - g[0]) / 63
  let steps = abs((g[1,63] - g[0,62]) / lsb - 1)
  let dnl = vecmax(steps)
  let dnl_msb = abs((g[32] - g[31]) / lsb - 1)
  if dnl > worst_dnl
    let worst_dnl = dnl
  end
  let g0 = g[0]
  let g32 = g[32]
  let g63 = g[63]
  let ifb = i(vmfb)[base] / iin
  if j = 0
    echo "g0 = $&g0"
    echo "g32 = $&g32"
    echo "g63 = $&g63"
    echo "ifb_ratio = $&ifb"
    echo "dnl_msb_lsb = $&dnl_msb"
  else
    echo "g0_10n = $&g0"
    echo "g32_10n = $&g32"
    echo "g63_10n = $&g63"
    echo "ifb_ratio_10n = $&ifb"
  end
  let j = j + 1
end
echo "dnl_lsb = $&worst_dnl"

* leakage of the off branches, every bit off, 1 nA
alter vcode dc = 0
alter iin dc = 1e-9
save i(vout) @m.xtrim.xmb5_c.msky130_fd_pr__pfet_01v8[id] @m.xtrim.xmb4_c.msky130_fd_pr__pfet_01v8[id]
save @m.xtrim.xmb3_c.msky130_fd_pr__pfet_01v8[id] @m.xtrim.xmb2_c.msky130_fd_pr__pfet_01v8[id]
save @m.xtrim.xmb1_c.msky130_fd_pr__pfet_01v8[id] @m.xtrim.xmb0_c.msky130_fd_pr__pfet_01v8[id]
op
let off = abs(@m.xtrim.xmb5_c.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xtrim.xmb4_c.msky130_fd_pr__pfet_01v8[id])
let off = off + abs(@m.xtrim.xmb3_c.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xtrim.xmb2_c.msky130_fd_pr__pfet_01v8[id])
let off = off + abs(@m.xtrim.xmb1_c.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xtrim.xmb0_c.msky130_fd_pr__pfet_01v8[id])
let leak_pct = off / 1e-9 * 100
echo "leak_pct = $&leak_pct"

* pin voltage at code 32, 1 nA
* Each op opens a new plot, so the results are carried in shell variables.
alter vcode dc = 32
save v(vdd) i(vout)
op
let gmid = i(vout)
let vhi = v(vdd) - 0.6
set gmid = "$&gmid"
set vhi = "$&vhi"
alter vout dc = 0.2
op
let glo = i(vout)
set glo = "$&glo"
alter vout dc = $vhi
op
let ghi = i(vout)
let vout_pct = abs($glo / $gmid - 1) * 100
let dhi = abs(ghi / $gmid - 1) * 100
if dhi > vout_pct
  let vout_pct = dhi
end
echo "vout_pct = $&vout_pct"
let dlo = ($glo / $gmid - 1) * 100
let dhi = (ghi / $gmid - 1) * 100
echo "vout_lo_pct = $&dlo"
echo "vout_hi_pct = $&dhi"

* trim line response, 1 nA and 10 nA
* The pin current against IN's AC current, from the follower-driven line.
save i(vout) v(xtrim.pd) v(xtrim.pg)
ac dec 20 10 1meg
let h = abs(i(vout)) / abs(i(vout)[0])
let hpeak = vecmax(h)
meas ac pole_1n_hz when h=0.7071 fall=last
let peak_1n_db = 20 * log10(hpeak)
echo "pole_1n_hz = $&pole_1n_hz"
echo "peak_1n_db = $&peak_1n_db"
alter iin dc = 10n
ac dec 20 10 1meg
let h = abs(i(vout)) / abs(i(vout)[0])
let hpeak = vecmax(h)
meas ac pole_10n_hz when h=0.7071 fall=last
let peak_10n_db = 20 * log10(hpeak)
echo "pole_10n_hz = $&pole_10n_hz"
echo "peak_10n_db = $&peak_10n_db"
alter iin dc = 1n

* diode headroom at 1 nA, VSD of the diode units
op
let diode_vsd_mv = (v(vdd) - v(xtrim.pd)) * 1000
echo "diode_vsd_mv = $&diode_vsd_mv"

* gate line of the output mirror
alter vout dc = 0.6
save v(in)
ac lin 1 100k 100k
* IIN draws its AC current out of IN, hence the sign.
let y = 1 / v(in)
let gate_pf = -imag(y) / (2 * 3.14159265 * 1e5) * 1e12
echo "gate_pf = $&gate_pf"
.endc
.end
