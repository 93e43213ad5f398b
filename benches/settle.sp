* oloid-rms settling: input steps from zero to 1 nA DC at 1 ms, code 32
.include ../cells/oloid_rms.spice

* Gear integration. With the trapezoidal rule the pin current rings by
* +-13% from one 20 us step to the next once the trim follower's line has
* settled, which no 1% band survives; the circuit itself is quiet there.
.option method=gear

VDD   vdd 0 {vdd}
IBIAS vdd ibias 5n
RBIAS vdd ibias 100G
VT5 t5 0 {vdd}
VT4 t4 0 0
VT3 t3 0 0
VT2 t2 0 0
VT1 t1 0 0
VT0 t0 0 0

IDC  vref iin dc 1n pwl(0 0 1m 0 1.001m 1n)
RSRC iin vref 1G
CSRC iin vref 0.5p

XDUT vdd 0 iin vref ibias iout t5 t4 t3 t2 t1 t0 oloid_rms
VOUT iout 0 0.6

.control
set num_threads=1
set wr_singlescale

* known-good output at 1 nA DC, same corner and code
op
let reference = i(vout)
echo "reference $&reference" > reference.txt

* from the zero-input state
tran 20u 61m 0 20u
wrdata output.txt i(vout)
.endc
.end
