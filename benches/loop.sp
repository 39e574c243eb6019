MDAC feedback loop on the core: DC gain, differential and common-mode loop gain

* Set A amplifies (ph2 high) with its DAC on vcm and set B samples the residue lines, as in
* every odd half period. The core's loop-break ports carry Tian's double injection, otap and
* otan against the capacitor sets' lines outp and outn, and cmr against the tail gate vcmfb.
* The summing nodes take their DC from the outputs and vcmfb from its switched steady state,
* each through a huge inductor that is open at every analysed frequency.

.option reltol=1e-6 vntol=1e-9

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vssa vssa 0 0
vssd vssd 0 0
vrefp refp_source 0 1.15
rrefp refp_source vrefp 100
vrefn refn_source 0 0.65
rrefn refn_source vrefn 100
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 100
iref vdda iref 5u
vpixp pixp_source 0 0.9
rpixp pixp_source vinp 2k
vpixn pixn_source 0 0.9
rpixn pixn_source vinn 2k

* set a amplifying in ph2, zero decisions
vph1 ph1 0 0
vph1b ph1b 0 {vddd}
vph1e ph1e 0 0
vph1eb ph1eb 0 {vddd}
vph2 ph2 0 {vddd}
vph2b ph2b 0 0
vph2e ph2e 0 {vddd}
vph2eb ph2eb 0 0
vfirst first 0 0
vstrobe strobe 0 0

* middle trim code on both sets; set b's code 0 is the light load
vtrima5 trima5 0 {vddd}
vtrimb5 trimb5 0 {vddd}
vtriml triml 0 0

xbias iref vbn vbcn vbcp vbp vdda vssa bias
xcore vinp vinn outp outn otap otan cmr vcmfb vrefp vrefn vcm vbn vbcn vbcp vbp
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb first 0 qh ql ha la hb lb
+ triml triml triml triml triml trima5 triml triml triml triml triml trimb5
+ vdda vssa vddd vssd mdac_core
xhigh vinp vinn outp outn vrefp vrefn vcm first 0 ph1 ph2 strobe qh qhb vdda vssa vddd vssd comparator
xlow vinp vinn outp outn vrefn vrefp vcm first 0 ph1 ph2 strobe ql qlb vdda vssa vddd vssd comparator

* loop breaks
vbrp otap outp dc 0 ac 0
vbrn otan outn dc 0 ac 0
ibrp 0 outp dc 0 ac 0
ibrn 0 outn dc 0 ac 0
vbrc cmr vcmfb dc 0 ac 0
ibrc 0 vcmfb dc 0 ac 0

* dc paths: unity feedback with a differential offset set by vdref, and the cmfb steady state
* The clamp keeps the helper from dragging the tail gate below ground, where the cmfb
* switches conduct back into vbn and give a second, false operating point.
vdref vdref 0 0
edp outp dcp vdref 0 0.5
edn outn dcn vdref 0 -0.5
ldcp dcp xcore.sump 1e12
ldcn dcn xcore.sumn 1e12
bcm cmdc 0 v = max(0.3, min(1.5, v(vbn) + 0.5*(v(outp) + v(outn)) - v(vcm)))
lcm cmdc vcmfb 1e12
.nodeset v(outp)=0.9 v(outn)=0.9 v(xcore.sump)=0.9 v(xcore.sumn)=0.9 v(otap)=0.9 v(otan)=0.9 v(vcmfb)=0.7
* the test mode's re-timing latches are opaque with ph1 held low, so their state is set here as a
* normal frame's ph1 half period would leave it
.nodeset v(xcore.xota.helds)=0 v(xcore.xseta.spare)=0 v(xcore.xsetb.pix)=0 v(xhigh.frames)=0 v(xlow.frames)=0

.control
set num_threads=1
save outp outn otap otan xcore.sump xcore.sumn cmr vcmfb vbrp#branch vbrc#branch
* tian's method: T = (tv ti - 1)/(tv + ti + 2), with tv = -v(a)/v(b) under series voltage
* injection from the driving side a to the loaded side b, and ti = -i/(i + 1) under a unit
* current injected into b, i being the current that a then sends through the break

* dc gain at +-2.5 mV, at +-0.25 V a side, and at +-0.26 V a side for the 3-sigma output offset
foreach level 0.005 -0.005 0.5 -0.5 0.52 -0.52
  alter vdref dc = $level
  op
  let vod = v(outp) - v(outn)
  let vid = v(xcore.sumn) - v(xcore.sump)
  let vocm = (v(outp) + v(outn))/2
  set vod_{$level} = "$&vod"
  set vid_{$level} = "$&vid"
  set vocm_{$level} = "$&vocm"
end
alter vdref dc = 0
let ota_gain_db = db(($vod_0.005 - $vod_-0.005)/($vid_0.005 - $vid_-0.005))
let large_signal_gain_db = db(($vod_0.5 - $vod_-0.5)/($vid_0.5 - $vid_-0.5))
let gain_wide = ($vod_0.52 - $vod_-0.52)/($vid_0.52 - $vid_-0.52)
let large_signal_wide_gain_db = db(gain_wide)
let inverse_loop_gain_pct = 100/(0.44*gain_wide)
set inverse_corner = "$&inverse_loop_gain_pct"
echo "ota_gain_db = $&ota_gain_db"
echo "large_signal_gain_db = $&large_signal_gain_db"
echo "large_signal_wide_gain_db = $&large_signal_wide_gain_db"
echo "inverse_loop_gain_pct = $&inverse_loop_gain_pct"
echo "output common mode: $vocm_0.005 V near balance, $vocm_0.5 V and $vocm_-0.5 V at the swing ends"

* loop gain, heavy load (set b at the middle code) and light load (set b at code 0)
foreach load 0 1
  if $load = 1
    alter vtrimb5 dc = 0
  end
  foreach mode 0 1
    if $mode = 0
      alter ibrp acmag = 0
      alter ibrn acmag = 0
      alter vbrp acmag = 1
      alter vbrn acmag = -1
      ac dec 20 100 1e9
      let tv = -v(otap)/v(outp)
      set vplot = $curplot
      alter vbrp acmag = 0
      alter vbrn acmag = 0
      alter ibrp acmag = 1
      alter ibrn acmag = -1
      ac dec 20 100 1e9
      let ti = -i(vbrp)/(i(vbrp) + 1)
      alter ibrp acmag = 0
      alter ibrn acmag = 0
    else
      alter vbrc acmag = 1
      ac dec 20 100 1e9
      let tv = -v(cmr)/v(vcmfb)
      set vplot = $curplot
      alter vbrc acmag = 0
      alter ibrc acmag = 1
      ac dec 20 100 1e9
      let ti = -i(vbrc)/(i(vbrc) + 1)
      alter ibrc acmag = 0
    end
    let tv = {$vplot}.tv
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac crossover_hz when tdb=0 fall=1
    meas ac crossover_phase_deg find tph when tdb=0 fall=1
    let pm = 180 + crossover_phase_deg
    set pm_{$load}{$mode} = "$&pm"
    set fu_{$load}{$mode} = "$&crossover_hz"
  end
end

let pmd = $pm_00
if $pm_10 < $pm_00
  let pmd = $pm_10
end
let pmc = $pm_01
if $pm_11 < $pm_01
  let pmc = $pm_11
end
let unity_gain_mhz = $fu_00/1e6
echo "phase_margin_deg = $&pmd"
echo "cm_phase_margin_deg = $&pmc"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "loop figures: dm $pm_00 deg at $fu_00 Hz heavy, $pm_10 deg at $fu_10 Hz light"
echo "loop figures: cm $pm_01 deg at $fu_01 Hz heavy, $pm_11 deg at $fu_11 Hz light"

* wide-swing gain at 27 C and 1.8 V with this corner's process, where the trim codes are chosen
option temp=27
alter vdda dc = 1.8
alter vddd dc = 1.8
alter vdref dc = 0.52
op
let vod = v(outp) - v(outn)
let vid = v(xcore.sumn) - v(xcore.sump)
set vod_pt = "$&vod"
set vid_pt = "$&vid"
alter vdref dc = -0.52
op
let vod = v(outp) - v(outn)
let vid = v(xcore.sumn) - v(xcore.sump)
set vod_nt = "$&vod"
set vid_nt = "$&vid"
let gain_trim = ($vod_pt - $vod_nt)/($vid_pt - $vid_nt)
let trim_drift_pct = $inverse_corner - 100/(0.44*gain_trim)
echo "trim_drift_pct = $&trim_drift_pct"
.endc

.end
