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

* The record starts at 1 nA and drops the input to zero for 50 ms, about
* 4.5 filter time constants, before the step. The zero-input state is
* reached by the circuit itself, because its operating point does not
* converge at ss_cold with gmin 1e-15 (failure note 14).
IDC  vref iin dc 1n pwl(0 1n 1u 0 50m 0 50.001m 1n)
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

* zero input, then the step at 50 ms
tran 20u 111m 0 20u
wrdata output.txt i(vout)
.endc
.end
