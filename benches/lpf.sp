log-domain low-pass DC transfer and time constant
* ---------------------------------------------------------------------------
* lpf.sp   log-domain low-pass DC transfer and time constant
* ---------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/lpf.spice
.include ../cells/cavg.spice
.option abstol=1e-15 gmin=1e-15

* supply and cascode lines
VDD  vdd 0 {vdd}
VCN  vcn 0 0.6
VCP  vcp 0 {vdd-0.8}

* squarer current, sunk from the input diode through 100 GOhm
ISQ  sqs 0 PWL(0 1n 1m 1n 1.001m 2n)
RSQ  sqs 0 100G
VSQ  isq sqs 0

* bias
IB   vdd ib 0.625n
RB   vdd ib 100G

* output mirror diode level as ammeter
VOUT out 0 {vdd-0.6}

XLPF vdd 0 isq out cap ib vcn vcp lpf
XCAV cap 0 cavg

.control
set num_threads=1

* DC transfer, error against the measured input current
* One sweep, so that every point starts from its neighbour.
dc ISQ 0.2n 31n 0.1n
let e = 100 * (-i(vout) / i(vsq) - 1)
meas dc dc_err_0p3 find e at=0.3n
meas dc dc_err_1 find e at=1n
meas dc dc_err_10 find e at=10n
meas dc dc_err_30 find e at=30n
let dc_err_pct = dc_err_0p3
if abs(dc_err_1) > abs(dc_err_pct)
  let dc_err_pct = dc_err_1
end
if abs(dc_err_10) > abs(dc_err_pct)
  let dc_err_pct = dc_err_10
end
if abs(dc_err_30) > abs(dc_err_pct)
  let dc_err_pct = dc_err_30
end
echo "dc_err_pct = $&dc_err_pct"
destroy all

* final value of the 2 nA step
dc ISQ 1.9n 2n 0.1n
let ifinal = -i(vout)
let ifl = ifinal[1]
set ifv = "$&ifl"
destroy all

* step from 1 nA to 2 nA at 1 ms
tran 50u 80m 0 100u
let iout = -i(vout)
let istart = iout[0]
let target = istart + 0.632 * ($ifv - istart)
meas tran t63 when iout=target cross=1
let tau_ms = (t63 - 1.0005e-3) * 1e3
echo "tau_ms = $&tau_ms"
.endc
.end
