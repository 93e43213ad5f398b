rectifier and VREF buffer input node with the real squarer and splitter
* ---------------------------------------------------------------------------
* input_node.sp   signal share lost to the source at DC and 1 kHz
* ---------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/rails.spice
.include ../cells/rectifier.spice
.include ../cells/vref.spice
.include ../cells/cref.spice
.include ../cells/squarer.spice
.include ../cells/bias.spice
.option abstol=1e-15 gmin=1e-15
.param srms = 0
.param asq  = 0
.param adc  = 0
.param irms = 1n

* ---------------------------------------------------------------------------
* Supply, reference and splitter
* ---------------------------------------------------------------------------
VDD   vdd 0 {vdd}
VDDL  vdd vddl 0
IBIAS vdd ibias 5n
RBIAS vdd ibias 100G
XBIAS vdd 0 ibias ibr ibv ibsq iblpf vcn vcp hold ibtrim bias
XDTR ibtrim ibtrim 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDLP  iblpf iblpf 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Source returned to VREF, and wiring
* ---------------------------------------------------------------------------
* Sine from 45 degrees and square from its positive half, so that both start
* at their RMS value, where the operating point is taken.
ISIN  vref nin dc 0 sin(0 {srms*1.41421356} 1k 0 0 45)
ISQR  vref nin dc 0 pwl(
+ 0 {asq} 249.5u {asq} 250.5u {-asq} 749.5u {-asq}
+ 750.5u {asq} 1249.5u {asq} 1250.5u {-asq} 1749.5u {-asq}
+ 1750.5u {asq} 2249.5u {asq} 2250.5u {-asq} 2749.5u {-asq}
+ 2750.5u {asq} 3249.5u {asq} 3250.5u {-asq} 3749.5u {-asq}
+ 3750.5u {asq} 4249.5u {asq} 4250.5u {-asq} 4749.5u {-asq}
+ 4750.5u {asq} 5249.5u {asq} 5250.5u {-asq} 5749.5u {-asq}
+ 5750.5u {asq} 6249.5u {asq} 6250.5u {-asq} 6749.5u {-asq}
+ 6750.5u {asq})
IDC   vref nin dc {adc}
VIM   nin iin 0
RSRC  vref iin 1G
CSRC  vref iin 0.5p
CWI   iin 0 0.1p
CWV   vref 0 0.1p
XCREF vref 0 cref

* ---------------------------------------------------------------------------
* Loops and their rails, with the signed output current through the force port
* ---------------------------------------------------------------------------
VFM    iin force 0
XRAILS vddl 0 ibr ibv vh vt vbn rails
XREC   vddl 0 iin force abs1 abs2 vref vh vbn vcp rectifier
XREF   vddl 0 vref vref vh vbn vref

* ---------------------------------------------------------------------------
* Squarer load
* ---------------------------------------------------------------------------
* IFB is held at the RMS value, and ISQ goes into the filter's pfet input
* diode and its copy.
IFBS  vdd ifb {irms}
RFBS  vdd ifb 100G
XSQ   vdd 0 abs1 abs2 ifb isq ibsq vcn vcp squarer
XPI   isq isq vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPC   0   isq vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

.control
set num_threads=1
option noinit
save i(vim) i(vfm) i(vddl) v(iin) v(vref)

* ---------------------------------------------------------------------------
* Supply current of both loops and the rails at zero input
* ---------------------------------------------------------------------------
op
let iq_loops = i(vddl) * 1e9
echo "loops_supply_zero_na = $&iq_loops"
destroy all

* ---------------------------------------------------------------------------
* IIN level against VREF and share at DC, mean of both polarities
* ---------------------------------------------------------------------------
foreach step 1 3 10
  alterparam irms = {$step}n
  alterparam adc = {$step}n
  reset
  op
  let pos = 1 - abs(i(vfm)) / abs(i(vim))
  set pos = "$&pos"
  let vin = (v(iin) - v(vref)) * 1e3
  echo "vin_p{$step} = $&vin"
  destroy all
  alterparam adc = -{$step}n
  reset
  op
  let neg = 1 - abs(i(vfm)) / abs(i(vim))
  set neg = "$&neg"
  let vin = (v(iin) - v(vref)) * 1e3
  echo "vin_m{$step} = $&vin"
  destroy all
  let share = 50 * ($pos + $neg)
  if $step = 1
    set share_1n = "$&share"
    echo "share_dc_1n_pct = $&share"
  end
  if $step = 10
    set share_10n = "$&share"
    echo "share_dc_10n_pct = $&share"
  end
end
alterparam adc = 0
let dc_level = abs($share_1n - $share_10n)
echo "share_dc_level_pct = $&dc_level"

* ---------------------------------------------------------------------------
* Transients, last period of 6.5 ms
* ---------------------------------------------------------------------------
* The sine is positive from 5.875 to 6.375 ms and the square from 5.75 to
* 6.25 ms. Half-period means are of V(IIN) - V(VREF), the share is
* 1 - integral abs(I(FORCE)) / integral abs(Iin) over the period.
let worst_step = 0
let worst_level = 0
foreach wave 1 2
  if $wave = 1
    set wname = sine
  else
    set wname = square
  end
  foreach level 1n 10n
    alterparam irms = $level
    if $wave = 1
      alterparam srms = $level
      alterparam asq = 0
      let t0 = 5.375m
    else
      alterparam srms = 0
      alterparam asq = $level
      let t0 = 5.25m
    end
    reset
    tran 1u 6.5m 0 1u
    let t1 = t0 + 0.5m
    let t2 = t0 + 1m
    let vd = (v(iin) - v(vref)) * 1e3
    let vd_abs = abs(vd)
    let iout_abs = abs(i(vfm))
    let iin_abs = abs(i(vim))
    meas tran vpk max vd_abs from=$&t0 to=$&t2
    meas tran vneg avg vd from=$&t0 to=$&t1
    meas tran vpos avg vd from=$&t1 to=$&t2
    meas tran qout integ iout_abs from=$&t0 to=$&t2
    meas tran qin integ iin_abs from=$&t0 to=$&t2
    let share = 100 * (1 - qout / qin)
    if $level eq 1n
      let step = abs(share - $share_1n)
    else
      let step = abs(share - $share_10n)
    end
    if step > worst_step
      let worst_step = step
    end
    if $level eq 1n
      set ac_1n = "$&share"
    else
      set ac_10n = "$&share"
    end
    echo "{$wname}_{$level}_vpk_mv = $&vpk"
    echo "{$wname}_{$level}_vpos_mv = $&vpos"
    echo "{$wname}_{$level}_vneg_mv = $&vneg"
    echo "{$wname}_{$level}_share_pct = $&share"
    if $wave = 1
      meas tran isupply avg i(vddl) from=$&t0 to=$&t2
      let isup = isupply * 1e9
      echo "loops_supply_sine_{$level}_na = $&isup"
    end
    destroy all
  end
  let spread = abs($ac_1n - $ac_10n)
  if spread > worst_level
    let worst_level = spread
  end
end
echo "share_ac_dc_pct = $&worst_step"
echo "share_ac_level_pct = $&worst_level"
.endc
.end
