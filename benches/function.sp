* oloid-rms function: 1 nA-RMS sine at 1 kHz against the mean +-1 nA DC output, code 32
.include ../cells/oloid_rms.spice

* ---------------------------------------------------------------------------
* Supply, reference and trim code 32
* ---------------------------------------------------------------------------
VDD   vdd 0 {vdd}
IBIAS vdd ibias 5n
RBIAS vdd ibias 100G
VT5 t5 0 {vdd}
VT4 t4 0 0
VT3 t3 0 0
VT2 t2 0 0
VT1 t1 0 0
VT0 t0 0 0

* ---------------------------------------------------------------------------
* Input source, returned to VREF
* ---------------------------------------------------------------------------
* The sine starts at 45 degrees, so the transient starts from the operating
* point at 1 nA DC, its RMS value.
IDC  vref iin dc 0
ISIG vref iin dc 0 sin(0 1.414214n 1k 0 0 45)
RSRC iin vref 1G
CSRC iin vref 0.5p

* ---------------------------------------------------------------------------
* Device under test and output load
* ---------------------------------------------------------------------------
XDUT vdd 0 iin vref ibias iout t5 t4 t3 t2 t1 t0 oloid_rms
VOUT iout 0 0.6

* KLU halves the transient's time and gives the same output to 1e-5.
.options klu

.control
set num_threads=1

* DC reference
alter idc dc=1n
op
let iout_pos = i(vout)
alter idc dc=-1n
op
let iout_neg = i(vout)
let iout_dc = (op1.iout_pos + iout_neg) / 2
alter idc dc=0

* sine, ten periods after 20 ms
tran 5u 30m 0 5u
meas tran iout_sine avg i(vout) from=20m to=30m
meas tran iout_early avg i(vout) from=10m to=20m
let err = 100 * (iout_sine / op2.iout_dc - 1)
let drift = 100 * (iout_sine / iout_early - 1)
let pos_na = 1e9 * op1.iout_pos
let neg_na = 1e9 * op2.iout_neg
let sine_na = 1e9 * iout_sine
echo "iout_pos_na = $&pos_na"
echo "iout_neg_na = $&neg_na"
echo "iout_sine_na = $&sine_na"
echo "drift_pct = $&drift"
echo "err_pct = $&err"
.endc
.end
