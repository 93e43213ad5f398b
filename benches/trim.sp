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
XBIAS vdd 0 ibias brect bvref bsq blpf vcn vcp bias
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
XTRIM vdd 0 irep iout t5 t4 t3 t2 t1 t0 vcn vcp trim
VOUT iout 0 dc 0.6
VT5 t5 0 dc 0
VT4 t4 0 dc 0
VT3 t3 0 dc 0
VT2 t2 0 dc 0
VT1 t1 0 dc 0
VT0 t0 0 dc 0

.control
set num_threads=1
op
let vd = v(vdd)[0]
let worst_dnl = 0
let vlist = vector(2)
let vlist[0] = 1e-9
let vlist[1] = 10e-9
let j = 0
while j < 2
  let iin = vlist[j]
  alter iin dc = $&iin
  let g = vector(64)
  let k = 0
  while k < 64
    let rest = k
    let b5 = floor(rest / 32)
    let rest = rest - 32 * b5
    let b4 = floor(rest / 16)
    let rest = rest - 16 * b4
    let b3 = floor(rest / 8)
    let rest = rest - 8 * b3
    let b2 = floor(rest / 4)
    let rest = rest - 4 * b2
    let b1 = floor(rest / 2)
    let b0 = rest - 2 * b1
    let v5 = b5 * vd
    let v4 = b4 * vd
    let v3 = b3 * vd
    let v2 = b2 * vd
    let v1 = b1 * vd
    let v0 = b0 * vd
    alter vt5 dc = $&v5
    alter vt4 dc = $&v4
    alter vt3 dc = $&v3
    alter vt2 dc = $&v2
    alter vt1 dc = $&v1
    alter vt0 dc = $&v0
    op
    let g[k] = i(vout)[0] / iin
    if k = 0
      let ifb = i(vmfb)[0] / iin
      let irep0 = v(irep)[0]
      let l5 = abs(@m.xtrim.xmb5_c.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xtrim.xmb4_c.msky130_fd_pr__pfet_01v8[id])
      let l5 = l5 + abs(@m.xtrim.xmb3_c.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xtrim.xmb2_c.msky130_fd_pr__pfet_01v8[id])
      let l5 = l5 + abs(@m.xtrim.xmb1_c.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xtrim.xmb0_c.msky130_fd_pr__pfet_01v8[id])
      let leak = l5 / iin * 100
    end
    let k = k + 1
  end
  let lsb = (g[63] - g[0]) / 63
  let k = 0
  let dnl = 0
  while k < 63
    let step = abs((g[k + 1] - g[k]) / lsb - 1)
    if step > dnl
      let dnl = step
    end
    let k = k + 1
  end
  if dnl > worst_dnl
    let worst_dnl = dnl
  end
  let g0 = g[0]
  let g32 = g[32]
  let g63 = g[63]
  if j = 0
    echo "g0 = $&g0"
    echo "g32 = $&g32"
    echo "g63 = $&g63"
    echo "ifb_ratio = $&ifb"
    echo "leak_pct = $&leak"
  else
    echo "g0_10n = $&g0"
    echo "g32_10n = $&g32"
    echo "g63_10n = $&g63"
    echo "ifb_ratio_10n = $&ifb"
    echo "leak_pct_10n = $&leak"
  end
  let j = j + 1
end
echo "dnl_lsb = $&worst_dnl"

* pin voltage at code 32, 1 nA
alter iin dc = 1e-9
alter vt5 dc = $&vd
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
op
let gmid = i(vout)[0]
let vlo = 0.2
let vhi = vd - 0.6
alter vout dc = $&vlo
op
let glo = i(vout)[0]
alter vout dc = $&vhi
op
let ghi = i(vout)[0]
let vout_pct = abs(glo / gmid - 1) * 100
let dhi = abs(ghi / gmid - 1) * 100
if dhi > vout_pct
  let vout_pct = dhi
end
echo "vout_pct = $&vout_pct"

* gate line of the output mirror
alter vout dc = 0.6
ac lin 1 100k 100k
let y = 1 / v(in)
let gate_pf = imag(y[0]) / (2 * 3.14159265 * 1e5) * 1e12
echo "gate_pf = $&gate_pf"
.endc
.end
