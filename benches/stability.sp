rectifier and VREF buffer loop stability on the core, Tian double injection
* ---------------------------------------------------------------------------
* stability.sp   phase margin of the rectifier and VREF loops
* ---------------------------------------------------------------------------
.include ../cells/core.spice
.include ../cells/bias.spice
.include ../cells/cavg.spice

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
* Input source returned to VREF
* ---------------------------------------------------------------------------
IIN  vref iin 0
RIN  vref iin 1G
CIN  vref iin 0.5p

* Loop breaks. The force side carries the source and the wiring; each probe
* is a series voltage source from sense to force and a current source into
* the sense side. With both probes at zero the loops are closed at DC.
VPR  rsense iin  dc 0 ac 0
IPR  0 rsense    dc 0 ac 0
VPV  vsense vref dc 0 ac 0
IPV  0 vsense    dc 0 ac 0

* ---------------------------------------------------------------------------
* Converter as in the top, with the loop-break ports apart
* ---------------------------------------------------------------------------
XCORE vdd 0 rsense iin vsense vref isq isq cap iout t5 t4 t3 t2 t1 t0
+     ibrect ibvref ibsq iblpf vcn vcp hold ibtrim core
XBIAS vdd 0 ibias ibrect ibvref ibsq iblpf vcn vcp hold ibtrim bias
XCAVG cap 0 cavg
VOUT  iout 0 0.6

CWIIN   iin    0 100f
CWVREF  vref   0 100f
CWCAP   cap    0 30f
CWIOUT  iout   0 50f
CWBR    ibrect 0 20f
CWBV    ibvref 0 20f
CWBS    ibsq   0 20f
CWBL    iblpf  0 20f
CWVCN   vcn    0 40f
CWVCP   vcp    0 40f
CWHOLD  hold   0 20f
CWBT    ibtrim 0 20f

.control
set num_threads=1
option noinit

* ---------------------------------------------------------------------------
* Sweep over both loops and the DC inputs
* ---------------------------------------------------------------------------
* Each point takes two AC runs, one with the series voltage probe and one
* with the shunt current probe, and combines them into the loop gain
* T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)). The points are +-1, +-3,
* +-10 and +-17.3 nA, named p1 to m17.
let pm_min = 1000
foreach block 1 2
  if $block = 1
    set loop = rect
    set vprobe = vpr
    set iprobe = ipr
    set node = rsense
  else
    set loop = vref
    set vprobe = vpv
    set iprobe = ipv
    set node = vsense
  end
  foreach sign 1 -1
    if $sign = 1
      set side = p
    else
      set side = m
    end
    foreach mag 1 3 10 17
      let level = $sign * $mag * 1e-9
      if $mag = 17
        let level = $sign * 17.3e-9
      end
      alter IIN dc = $&level
      alter $vprobe acmag = 1
      alter $iprobe acmag = 0
      ac dec 20 10 10meg
      set run1 = $curplot
      alter $vprobe acmag = 0
      alter $iprobe acmag = 1
      ac dec 20 10 10meg
      alter $iprobe acmag = 0
      let v1 = {$run1}.v($node)
      let i1 = {$run1}.{$vprobe}#branch
      let v2 = v($node)
      let i2 = {$vprobe}#branch
      let loopgain = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
      let gain_db = db(loopgain)
      let phase_deg = 180/pi*cph(loopgain)
      meas ac fc_hz when gain_db=0 fall=1
      meas ac phase_c find phase_deg when gain_db=0 fall=1
      let pm = 180 + phase_c
      let fck = fc_hz / 1e3
      let dc_db = gain_db[0]
      echo "pm_{$loop}_{$side}{$mag} = $&pm"
      echo "fc_{$loop}_{$side}{$mag}_khz = $&fck"
      echo "dcgain_{$loop}_{$side}{$mag}_db = $&dc_db"
      if pm < pm_min
        let pm_min = pm
      end
      destroy all
    end
  end
end

echo "pm_deg = $&pm_min"
.endc
.end
