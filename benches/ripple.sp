* oloid-rms output ripple: 1 nA-RMS sine at 1 kHz, code 32
.include ../cells/oloid_rms.spice

VDD   vdd 0 {vdd}
IBIAS vdd ibias 5n
RBIAS vdd ibias 100G
VT5 t5 0 {vdd}
VT4 t4 0 0
VT3 t3 0 0
VT2 t2 0 0
VT1 t1 0 0
VT0 t0 0 0

* starts at 45 degrees, from the operating point at its RMS value
ISIG vref iin dc 0 sin(0 1.414214n 1k 0 0 45)
RSRC iin vref 1G
CSRC iin vref 0.5p

XDUT vdd 0 iin vref ibias iout t5 t4 t3 t2 t1 t0 oloid_rms
VOUT iout 0 0.6

.control
set num_threads=1
tran 5u 30m 0 5u
meas tran iavg avg i(vout) from=20m to=30m
meas tran imax max i(vout) from=20m to=30m
meas tran imin min i(vout) from=20m to=30m
let ripple = 100 * (imax - imin) / iavg
echo "ripple_pp_pct = $&ripple"
.endc
.end
