log-domain low-pass DC transfer and time constant
* ---------------------------------------------------------------------------
* lpf.sp   log-domain low-pass DC transfer and time constant
* ---------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/lpf.spice
.include ../cells/cavg.spice
.option abstol=1e-15 gmin=1e-15

* supply and splitter levels
* VCN and VCP are the bias splitter's levels at ss_cold, tt and ff_hot,
* picked by the corner's supply.
VDD  vdd 0 {vdd}
VCN  vcn 0 {vdd < 1.7 ? 0.82 : (vdd < 1.9 ? 0.69 : 0.51)}
VCP  vcp 0 {vdd - (vdd < 1.7 ? 0.90 : (vdd < 1.9 ? 0.87 : 0.79))}

* bias
IB   vdd ib 0.625n
RB   vdd ib 100G

* squarer current, sunk from the input diode through 100 GOhm
ISQ  sqs 0 dc 1n PWL(0 1n 1m 1n 1.001m 2n)
RSQ  sqs 0 100G
VSQ  isq sqs 0

* output mirror input level as ammeter
VOUT vdd out 0.75

* HOLD low, the clamp and presets off
XLPF vdd 0 isq out cap ib vcn vcp 0 lpf
XCAV cap 0 cavg

.control
set num_threads=1

* DC transfer, error against the measured input current
* Each point is its own operating point, because a sweep that starts from
* its neighbour stalls on the high-impedance CAP node at ss_cold.
let levels = vector(4)
let levels[0] = 0.3e-9
let levels[1] = 1e-9
let levels[2] = 10e-9
let levels[3] = 30e-9
let err = vector(4)
let k = 0
while k < 4
  let level = levels[k]
  alter ISQ dc = $&level
  op
  let e = 100 * (i(vout) / i(vsq) - 1)
  set ev = "$&e"
  destroy all
  let err[k] = $ev
  let k = k + 1
end
let dc_err_0p3 = err[0]
let dc_err_1 = err[1]
let dc_err_10 = err[2]
let dc_err_30 = err[3]
echo "dc_err_0p3 = $&dc_err_0p3"
echo "dc_err_1 = $&dc_err_1"
echo "dc_err_10 = $&dc_err_10"
echo "dc_err_30 = $&dc_err_30"
let dc_err_pct = err[0]
let k = 1
while k < 4
  if abs(err[k]) > abs(dc_err_pct)
    let dc_err_pct = err[k]
  end
  let k = k + 1
end
echo "dc_err_pct = $&dc_err_pct"
alter ISQ dc = 1n

* final value of the 2 nA step
alter ISQ dc = 2n
op
let ifl = i(vout)
set ifv = "$&ifl"
alter ISQ dc = 1n
destroy all

* step from 1 nA to 2 nA at 1 ms
tran 50u 80m 0 100u
let iout = i(vout)
let istart = iout[0]
let target = istart + 0.632 * ($ifv - istart)
meas tran t63 when iout=target cross=1
let tau_ms = (t63 - 1.0005e-3) * 1e3
echo "tau_ms = $&tau_ms"
.endc
.end
