* oloid-rms start-up: supply ramps from 0 V in 1 ms with 1 nA DC in, code 32
.include ../cells/oloid_rms.spice

* Gear integration, as in the settle deck, whose pin current rang by +-13%
* from one 20 us step to the next under the trapezoidal rule on the same
* 20 us steps.
.option method=gear

VDD   vdd 0 dc {vdd} pwl(0 0 1m {vdd})
* The reference current comes up with the supply. A full 5 nA into the
* bias input at VDD = 0 lifts it above the rail, and the transient then
* crawls in ns steps through the first microseconds at ff_hot.
IBIAS vdd ibias dc 5n pwl(0 0 1m 5n)
RBIAS vdd ibias 100G
VT5 t5 0 dc {vdd} pwl(0 0 1m {vdd})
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
set wr_singlescale

* known-good output at 1 nA DC with the supply up
op
let reference = i(vout)
echo "reference $&reference" > reference.txt

tran 20u 60m 0 20u
wrdata output.txt i(vout)
.endc
.end
