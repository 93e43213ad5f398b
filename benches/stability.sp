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
XBIAS vdd 0 ibias ibr ibv ibsq iblpf vcn vcp bias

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

* Loop gain from the two runs, V at the sense side and I through the
* series source: T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)).
let pm_min = 1000

* rect at 1n
alter IIN dc = 1n
alter VPR acmag = 1
alter IPR acmag = 0
ac dec 20 10 10meg
set run1 = $curplot
alter VPR acmag = 0
alter IPR acmag = 1
ac dec 20 10 10meg
alter IPR acmag = 0
let v1 = {$run1}.v(rsense)
let i1 = {$run1}.vpr#branch
let loopgain = -1/(1 - 1/(2*(i1*v(rsense) - v1*vpr#branch) + v1 + vpr#branch))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac fc_hz when gain_db=0 fall=1
meas ac phase_c find phase_deg when gain_db=0 fall=1
let pm = 180 + phase_c
let fck = fc_hz / 1e3
let dc_db = gain_db[0]
echo "pm_rect_p1 = $&pm"
echo "fc_rect_p1_khz = $&fck"
echo "dcgain_rect_p1_db = $&dc_db"
if pm < pm_min
  let pm_min = pm
end
destroy all

* rect at -1n
alter IIN dc = -1n
alter VPR acmag = 1
alter IPR acmag = 0
ac dec 20 10 10meg
set run1 = $curplot
alter VPR acmag = 0
alter IPR acmag = 1
ac dec 20 10 10meg
alter IPR acmag = 0
let v1 = {$run1}.v(rsense)
let i1 = {$run1}.vpr#branch
let loopgain = -1/(1 - 1/(2*(i1*v(rsense) - v1*vpr#branch) + v1 + vpr#branch))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac fc_hz when gain_db=0 fall=1
meas ac phase_c find phase_deg when gain_db=0 fall=1
let pm = 180 + phase_c
let fck = fc_hz / 1e3
let dc_db = gain_db[0]
echo "pm_rect_m1 = $&pm"
echo "fc_rect_m1_khz = $&fck"
echo "dcgain_rect_m1_db = $&dc_db"
if pm < pm_min
  let pm_min = pm
end
destroy all

* rect at 3n
alter IIN dc = 3n
alter VPR acmag = 1
alter IPR acmag = 0
ac dec 20 10 10meg
set run1 = $curplot
alter VPR acmag = 0
alter IPR acmag = 1
ac dec 20 10 10meg
alter IPR acmag = 0
let v1 = {$run1}.v(rsense)
let i1 = {$run1}.vpr#branch
let loopgain = -1/(1 - 1/(2*(i1*v(rsense) - v1*vpr#branch) + v1 + vpr#branch))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac fc_hz when gain_db=0 fall=1
meas ac phase_c find phase_deg when gain_db=0 fall=1
let pm = 180 + phase_c
let fck = fc_hz / 1e3
let dc_db = gain_db[0]
echo "pm_rect_p3 = $&pm"
echo "fc_rect_p3_khz = $&fck"
echo "dcgain_rect_p3_db = $&dc_db"
if pm < pm_min
  let pm_min = pm
end
destroy all

* rect at -3n
alter IIN dc = -3n
alter VPR acmag = 1
alter IPR acmag = 0
ac dec 20 10 10meg
set run1 = $curplot
alter VPR acmag = 0
alter IPR acmag = 1
ac dec 20 10 10meg
alter IPR acmag = 0
let v1 = {$run1}.v(rsense)
let i1 = {$run1}.vpr#branch
let loopgain = -1/(1 - 1/(2*(i1*v(rsense) - v1*vpr#branch) + v1 + vpr#branch))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac fc_hz when gain_db=0 fall=1
meas ac phase_c find phase_deg when gain_db=0 fall=1
let pm = 180 + phase_c
let fck = fc_hz / 1e3
let dc_db = gain_db[0]
echo "pm_rect_m3 = $&pm"
echo "fc_rect_m3_khz = $&fck"
echo "dcgain_rect_m3_db = $&dc_db"
if pm < pm_min
  let pm_min = pm
end
destroy all

* rect at 10n
alter IIN dc = 10n
alter VPR acmag = 1
alter IPR acmag = 0
ac dec 20 10 10meg
set run1 = $curplot
alter VPR acmag = 0
alter IPR acmag = 1
ac dec 20 10 10meg
alter IPR acmag = 0
let v1 = {$run1}.v(rsense)
let i1 = {$run1}.vpr#branch
let loopgain = -1/(1 - 1/(2*(i1*v(rsense) - v1*vpr#branch) + v1 + vpr#branch))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac fc_hz when gain_db=0 fall=1
meas ac phase_c find phase_deg when gain_db=0 fall=1
let pm = 180 + phase_c
let fck = fc_hz / 1e3
let dc_db = gain_db[0]
echo "pm_rect_p10 = $&pm"
echo "fc_rect_p10_khz = $&fck"
echo "dcgain_rect_p10_db = $&dc_db"
if pm < pm_min
  let pm_min = pm
end
destroy all

* rect at -10n
alter IIN dc = -10n
alter VPR acmag = 1
alter IPR acmag = 0
ac dec 20 10 10meg
set run1 = $curplot
alter VPR acmag = 0
alter IPR acmag = 1
ac dec 20 10 10meg
alter IPR acmag = 0
let v1 = {$run1}.v(rsense)
let i1 = {$run1}.vpr#branch
let loopgain = -1/(1 - 1/(2*(i1*v(rsense) - v1*vpr#branch) + v1 + vpr#branch))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac fc_hz when gain_db=0 fall=1
meas ac phase_c find phase_deg when gain_db=0 fall=1
let pm = 180 + phase_c
let fck = fc_hz / 1e3
let dc_db = gain_db[0]
echo "pm_rect_m10 = $&pm"
echo "fc_rect_m10_khz = $&fck"
echo "dcgain_rect_m10_db = $&dc_db"
if pm < pm_min
  let pm_min = pm
end
destroy all

* rect at 17.3n
alter IIN dc = 17.3n
alter VPR acmag = 1
alter IPR acmag = 0
ac dec 20 10 10meg
set run1 = $curplot
alter VPR acmag = 0
alter IPR acmag = 1
ac dec 20 10 10meg
alter IPR acmag = 0
let v1 = {$run1}.v(rsense)
let i1 = {$run1}.vpr#branch
let loopgain = -1/(1 - 1/(2*(i1*v(rsense) - v1*vpr#branch) + v1 + vpr#branch))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac fc_hz when gain_db=0 fall=1
meas ac phase_c find phase_deg when gain_db=0 fall=1
let pm = 180 + phase_c
let fck = fc_hz / 1e3
let dc_db = gain_db[0]
echo "pm_rect_p17 = $&pm"
echo "fc_rect_p17_khz = $&fck"
echo "dcgain_rect_p17_db = $&dc_db"
if pm < pm_min
  let pm_min = pm
end
destroy all

* rect at -17.3n
alter IIN dc = -17.3n
alter VPR acmag = 1
alter IPR acmag = 0
ac dec 20 10 10meg
set run1 = $curplot
alter VPR acmag = 0
alter IPR acmag = 1
ac dec 20 10 10meg
alter IPR acmag = 0
let v1 = {$run1}.v(rsense)
let i1 = {$run1}.vpr#branch
let loopgain = -1/(1 - 1/(2*(i1*v(rsense) - v1*vpr#branch) + v1 + vpr#branch))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac fc_hz when gain_db=0 fall=1
meas ac phase_c find phase_deg when gain_db=0 fall=1
let pm = 180 + phase_c
let fck = fc_hz / 1e3
let dc_db = gain_db[0]
echo "pm_rect_m17 = $&pm"
echo "fc_rect_m17_khz = $&fck"
echo "dcgain_rect_m17_db = $&dc_db"
if pm < pm_min
  let pm_min = pm
end
destroy all

* vref at 1n
alter IIN dc = 1n
alter VPV acmag = 1
alter IPV acmag = 0
ac dec 20 10 10meg
set run1 = $curplot
alter VPV acmag = 0
alter IPV acmag = 1
ac dec 20 10 10meg
alter IPV acmag = 0
let v1 = {$run1}.v(vsense)
let i1 = {$run1}.vpv#branch
let loopgain = -1/(1 - 1/(2*(i1*v(vsense) - v1*vpv#branch) + v1 + vpv#branch))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac fc_hz when gain_db=0 fall=1
meas ac phase_c find phase_deg when gain_db=0 fall=1
let pm = 180 + phase_c
let fck = fc_hz / 1e3
let dc_db = gain_db[0]
echo "pm_vref_p1 = $&pm"
echo "fc_vref_p1_khz = $&fck"
echo "dcgain_vref_p1_db = $&dc_db"
if pm < pm_min
  let pm_min = pm
end
destroy all

* vref at -1n
alter IIN dc = -1n
alter VPV acmag = 1
alter IPV acmag = 0
ac dec 20 10 10meg
set run1 = $curplot
alter VPV acmag = 0
alter IPV acmag = 1
ac dec 20 10 10meg
alter IPV acmag = 0
let v1 = {$run1}.v(vsense)
let i1 = {$run1}.vpv#branch
let loopgain = -1/(1 - 1/(2*(i1*v(vsense) - v1*vpv#branch) + v1 + vpv#branch))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac fc_hz when gain_db=0 fall=1
meas ac phase_c find phase_deg when gain_db=0 fall=1
let pm = 180 + phase_c
let fck = fc_hz / 1e3
let dc_db = gain_db[0]
echo "pm_vref_m1 = $&pm"
echo "fc_vref_m1_khz = $&fck"
echo "dcgain_vref_m1_db = $&dc_db"
if pm < pm_min
  let pm_min = pm
end
destroy all

* vref at 3n
alter IIN dc = 3n
alter VPV acmag = 1
alter IPV acmag = 0
ac dec 20 10 10meg
set run1 = $curplot
alter VPV acmag = 0
alter IPV acmag = 1
ac dec 20 10 10meg
alter IPV acmag = 0
let v1 = {$run1}.v(vsense)
let i1 = {$run1}.vpv#branch
let loopgain = -1/(1 - 1/(2*(i1*v(vsense) - v1*vpv#branch) + v1 + vpv#branch))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac fc_hz when gain_db=0 fall=1
meas ac phase_c find phase_deg when gain_db=0 fall=1
let pm = 180 + phase_c
let fck = fc_hz / 1e3
let dc_db = gain_db[0]
echo "pm_vref_p3 = $&pm"
echo "fc_vref_p3_khz = $&fck"
echo "dcgain_vref_p3_db = $&dc_db"
if pm < pm_min
  let pm_min = pm
end
destroy all

* vref at -3n
alter IIN dc = -3n
alter VPV acmag = 1
alter IPV acmag = 0
ac dec 20 10 10meg
set run1 = $curplot
alter VPV acmag = 0
alter IPV acmag = 1
ac dec 20 10 10meg
alter IPV acmag = 0
let v1 = {$run1}.v(vsense)
let i1 = {$run1}.vpv#branch
let loopgain = -1/(1 - 1/(2*(i1*v(vsense) - v1*vpv#branch) + v1 + vpv#branch))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac fc_hz when gain_db=0 fall=1
meas ac phase_c find phase_deg when gain_db=0 fall=1
let pm = 180 + phase_c
let fck = fc_hz / 1e3
let dc_db = gain_db[0]
echo "pm_vref_m3 = $&pm"
echo "fc_vref_m3_khz = $&fck"
echo "dcgain_vref_m3_db = $&dc_db"
if pm < pm_min
  let pm_min = pm
end
destroy all

* vref at 10n
alter IIN dc = 10n
alter VPV acmag = 1
alter IPV acmag = 0
ac dec 20 10 10meg
set run1 = $curplot
alter VPV acmag = 0
alter IPV acmag = 1
ac dec 20 10 10meg
alter IPV acmag = 0
let v1 = {$run1}.v(vsense)
let i1 = {$run1}.vpv#branch
let loopgain = -1/(1 - 1/(2*(i1*v(vsense) - v1*vpv#branch) + v1 + vpv#branch))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac fc_hz when gain_db=0 fall=1
meas ac phase_c find phase_deg when gain_db=0 fall=1
let pm = 180 + phase_c
let fck = fc_hz / 1e3
let dc_db = gain_db[0]
echo "pm_vref_p10 = $&pm"
echo "fc_vref_p10_khz = $&fck"
echo "dcgain_vref_p10_db = $&dc_db"
if pm < pm_min
  let pm_min = pm
end
destroy all

* vref at -10n
alter IIN dc = -10n
alter VPV acmag = 1
alter IPV acmag = 0
ac dec 20 10 10meg
set run1 = $curplot
alter VPV acmag = 0
alter IPV acmag = 1
ac dec 20 10 10meg
alter IPV acmag = 0
let v1 = {$run1}.v(vsense)
let i1 = {$run1}.vpv#branch
let loopgain = -1/(1 - 1/(2*(i1*v(vsense) - v1*vpv#branch) + v1 + vpv#branch))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac fc_hz when gain_db=0 fall=1
meas ac phase_c find phase_deg when gain_db=0 fall=1
let pm = 180 + phase_c
let fck = fc_hz / 1e3
let dc_db = gain_db[0]
echo "pm_vref_m10 = $&pm"
echo "fc_vref_m10_khz = $&fck"
echo "dcgain_vref_m10_db = $&dc_db"
if pm < pm_min
  let pm_min = pm
end
destroy all

* vref at 17.3n
alter IIN dc = 17.3n
alter VPV acmag = 1
alter IPV acmag = 0
ac dec 20 10 10meg
set run1 = $curplot
alter VPV acmag = 0
alter IPV acmag = 1
ac dec 20 10 10meg
alter IPV acmag = 0
let v1 = {$run1}.v(vsense)
let i1 = {$run1}.vpv#branch
let loopgain = -1/(1 - 1/(2*(i1*v(vsense) - v1*vpv#branch) + v1 + vpv#branch))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac fc_hz when gain_db=0 fall=1
meas ac phase_c find phase_deg when gain_db=0 fall=1
let pm = 180 + phase_c
let fck = fc_hz / 1e3
let dc_db = gain_db[0]
echo "pm_vref_p17 = $&pm"
echo "fc_vref_p17_khz = $&fck"
echo "dcgain_vref_p17_db = $&dc_db"
if pm < pm_min
  let pm_min = pm
end
destroy all

* vref at -17.3n
alter IIN dc = -17.3n
alter VPV acmag = 1
alter IPV acmag = 0
ac dec 20 10 10meg
set run1 = $curplot
alter VPV acmag = 0
alter IPV acmag = 1
ac dec 20 10 10meg
alter IPV acmag = 0
let v1 = {$run1}.v(vsense)
let i1 = {$run1}.vpv#branch
let loopgain = -1/(1 - 1/(2*(i1*v(vsense) - v1*vpv#branch) + v1 + vpv#branch))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac fc_hz when gain_db=0 fall=1
meas ac phase_c find phase_deg when gain_db=0 fall=1
let pm = 180 + phase_c
let fck = fc_hz / 1e3
let dc_db = gain_db[0]
echo "pm_vref_m17 = $&pm"
echo "fc_vref_m17_khz = $&fck"
echo "dcgain_vref_m17_db = $&dc_db"
if pm < pm_min
  let pm_min = pm
end
destroy all

echo "pm_deg = $&pm_min"
.endc
.end
