squarer/divider DC error and floating node margin
* ---------------------------------------------------------------------------
* squarer.sp   squarer DC error and floating node margin
* ---------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/squarer.spice
.option abstol=1e-15 gmin=1e-15

* supply and splitter levels
* VCN and VCP are the bias splitter's levels at ss_cold, tt and ff_hot,
* picked by the corner's supply.
VDD  vdd 0 {vdd}
VCN  vcn 0 {vdd < 1.7 ? 0.82 : (vdd < 1.9 ? 0.69 : 0.51)}
VCP  vcp 0 {vdd - (vdd < 1.7 ? 0.90 : (vdd < 1.9 ? 0.87 : 0.79))}

* input and feedback sources, 1 GOhm output resistance each
IA1  vdd pa1 4n
RA1  vdd pa1 1G
VA1  pa1 ia1 0
IA2  vdd pa2 4n
RA2  vdd pa2 1G
VA2  pa2 ia2 0
IFB  vdd pfb 1n
RFB  vdd pfb 1G
VFB  pfb ifb 0

* bias
IB   vdd ib 1.25n
RB   vdd ib 100G

* LPF input diode level as ammeter
VSQ  isq 0 {vdd-0.75}

XSQ vdd 0 ia1 ia2 ifb isq ib vcn vcp squarer

.control
set num_threads=1
option noinit

* The source values are corrected for the current in the 1 GOhm resistors
* so that the port currents land on the listed points.
let inlist = vector(6)
let fblist = vector(6)
let inlist[0] = 4e-9
let fblist[0] = 1e-9
let inlist[1] = 14.1e-9
let fblist[1] = 10e-9
let inlist[2] = 17.3e-9
let fblist[2] = 10e-9
let inlist[3] = 1e-9
let fblist[3] = 1e-9
let inlist[4] = 0.3e-9
let fblist[4] = 1e-9
let inlist[5] = 10e-9
let fblist[5] = 10e-9
let err = vector(6)

let k = 0
while k < 6
  let iin = inlist[k]
  let ifbv = fblist[k]
  alter IA1 dc = $&iin
  alter IA2 dc = $&iin
  alter IFB dc = $&ifbv
  op
  let c1 = inlist[k] - (v(vdd) - v(ia1)) / 1e9
  let c2 = inlist[k] - (v(vdd) - v(ia2)) / 1e9
  let c3 = fblist[k] - (v(vdd) - v(ifb)) / 1e9
  alter IA1 dc = $&c1
  alter IA2 dc = $&c2
  alter IFB dc = $&c3
  destroy all
  op
  let ideal = i(va1) * i(va2) / i(vfb)
  let e = 100 * (-i(vsq) - ideal) / ideal
  set ev = "$&e"
  destroy all
  let err[k] = $ev
  let k = k + 1
end

let err_4_1    = err[0]
let err_14p1_10 = err[1]
let err_17p3_10 = err[2]
let err_1_1    = err[3]
let err_0p3_1  = err[4]
let err_10_10  = err[5]
echo "err_4_1 = $&err_4_1"
echo "err_14p1_10 = $&err_14p1_10"
echo "err_17p3_10 = $&err_17p3_10"
echo "err_1_1 = $&err_1_1"
echo "err_0p3_1 = $&err_0p3_1"
echo "err_10_10 = $&err_10_10"
let err_pct = err[0]
let k = 1
while k < 6
  if abs(err[k]) > abs(err_pct)
    let err_pct = err[k]
  end
  let k = k + 1
end
echo "err_pct = $&err_pct"

* floating node margin, Iin from 0 to 17.3 x IFB at IFB = 1 nA and
* from 0 to 17.3 nA at IFB = 10 nA
let margin = 1
let lfb = vector(2)
let lfb[0] = 1e-9
let lfb[1] = 10e-9
let j = 0
while j < 2
  let ifbv = lfb[j]
  alter IFB dc = $&ifbv
  let k = 0
  while k < 25
    let iin = 17.3e-9 * k / 24
    alter IA1 dc = $&iin
    alter IA2 dc = $&iin
    op
    let m = v(xsq.s1) - @m.xsq.xs1.msky130_fd_pr__nfet_01v8[vdsat]
    set mv = "$&m"
    destroy all
    if $mv < margin
      let margin = $mv
    end
    let k = k + 1
  end
  let j = j + 1
end
let node_margin_mv = 1000 * margin
echo "node_margin_mv = $&node_margin_mv"
.endc
.end
