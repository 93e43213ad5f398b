rectifier and VREF buffer loop stability, Tian double injection
* ---------------------------------------------------------------------------
* stability.sp   phase margin of the rectifier and VREF loops
* ---------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/rectifier.spice
.include ../cells/vref.spice
.include ../cells/bias.spice
.option abstol=1e-15 gmin=1e-15

* supply, reference and the real splitter
VDD   vdd 0 {vdd}
IBIAS vdd ibias 5n
RBIAS vdd ibias 100G
XBIAS vdd 0 ibias ibr ibv ibsq iblpf vcn vcp hold ibtrim bias
XDTR ibtrim ibtrim 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* squarer and filter bias inputs
XDSQ ibsq ibsq 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDLP iblpf iblpf 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input source returned to VREF, plus wiring
IIN  vref iin 0
RIN  vref iin 1G
CIN  vref iin 0.5p
CWI  iin 0 0.1p
CWV  vref 0 0.1p

* Loop breaks. The force side carries the source and wiring; each probe is
* a series voltage source from sense to force and a current source into
* the sense side. With both probes at zero the loops are closed at DC.
VPR  rsense iin  dc 0 ac 0
IPR  0 rsense    dc 0 ac 0
VPV  vsense vref dc 0 ac 0
IPV  0 vsense    dc 0 ac 0

XREC vdd 0 rsense iin abs1 abs2 ibr vcn vcp rectifier
XREF vdd 0 vsense vref ibv vcn vcp vref

* squarer input diodes
XDA1 abs1 abs1 0 0 sky130_fd_pr__nfet_01v8 W=14 L=4 ad=4.06 as=4.06 pd=28.58 ps=28.58
XDA2 abs2 abs2 0 0 sky130_fd_pr__nfet_01v8 W=14 L=4 ad=4.06 as=4.06 pd=28.58 ps=28.58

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
