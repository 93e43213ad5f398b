* oloid-rms untrimmed gain: mean output at +-1 nA DC, code 32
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

IDC  vref iin dc 1n
RSRC iin vref 1G
CSRC iin vref 0.5p

XDUT vdd 0 iin vref ibias iout t5 t4 t3 t2 t1 t0 oloid_rms
VOUT iout 0 0.6

.control
set num_threads=1
op
let iout_pos = i(vout)
alter idc dc=-1n
op
let iout_dc = (op1.iout_pos + i(vout)) / 2
let err = 100 * (iout_dc / 1n - 1)
echo "err_pct = $&err"
.endc
.end
