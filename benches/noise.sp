OTA noise in the MDAC amplify network, referred to the stage input

* The SC-CMFB sets its control node by charge, which .op can't see. The bench holds the tail
* gate vcmfb through a huge inductor at the switched steady state, vcmfb = vbn + vocm - vcm.
* The inductor is open at every analysed frequency.

.param rtrim=1

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm0 vcm0 0 dc 0.9 ac 0
rcm vcm0 vcm 100
iref vdda iref 5u

* amplify phase ph2, set 1 of the cmfb applied
vph1 ph1 0 0
vph1b ph1b 0 {vddd}
vph2 ph2 0 {vddd}
vph2b ph2b 0 0
vfirst first 0 0

xbias iref vbn vbcn vbcp vbp vdda 0 bias
xota sumn sump oap oan vcmfb vcmfb vcm vbn vbcn vbcp vbp ph1 ph1b ph2 ph2b first 0 vdda 0 vddd 0 ota

* ota outputs straight into the network
vbrp oap outp 0
vbrn oan outn 0

* mdac network and output loads, the only part that the capacitor sets replace
xhp outp sump vcm mdac_half
xhn outn sumn vcm mdac_half
xlp outp vcm trimp sampling_load
xln outn vcm trimn sampling_load
rtrp trimp vcm {rtrim}
rtrn trimn vcm {rtrim}

.subckt mdac_half out sum ref
* c2, 39 units and a series half unit
xc2u1 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u2 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u3 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u4 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u5 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u6 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u7 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u8 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u9 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u10 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u11 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u12 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u13 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u14 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u15 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u16 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u17 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u18 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u19 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u20 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u21 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u22 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u23 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u24 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u25 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u26 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u27 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u28 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u29 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u30 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u31 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u32 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u33 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u34 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u35 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u36 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u37 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u38 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2u39 out sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2ha out c2m sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc2hb c2m sum sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* c1 with the trim array at its middle code
xc1u1 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u2 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u3 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u4 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u5 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u6 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u7 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u8 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u9 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u10 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u11 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u12 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u13 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u14 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u15 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u16 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u17 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u18 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u19 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u20 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u21 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u22 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u23 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u24 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u25 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u26 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u27 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u28 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u29 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u30 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u31 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u32 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u33 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u34 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u35 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u36 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u37 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u38 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1u39 sum ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1ha sum c1m sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1hb c1m ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

csum sum 0 40f
rc2m c2m ref 1e12 noisy=0
rc1m c1m ref 1e12 noisy=0
.ends mdac_half

.subckt sampling_load out ref trim
* sampling set, 79 units
xs1 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs2 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs3 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs4 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs5 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs6 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs7 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs8 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs9 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs10 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs11 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs12 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs13 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs14 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs15 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs16 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs17 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs18 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs19 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs20 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs21 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs22 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs23 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs24 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs25 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs26 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs27 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs28 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs29 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs30 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs31 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs32 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs33 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs34 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs35 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs36 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs37 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs38 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs39 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs40 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs41 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs42 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs43 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs44 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs45 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs46 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs47 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs48 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs49 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs50 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs51 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs52 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs53 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs54 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs55 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs56 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs57 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs58 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs59 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs60 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs61 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs62 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs63 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs64 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs65 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs66 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs67 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs68 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs69 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs70 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs71 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs72 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs73 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs74 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs75 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs76 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs77 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs78 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xs79 out ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* trim array load at the middle code, 16 units, lifted off by the trim node
xt1 out trim sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xt2 out trim sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xt3 out trim sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xt4 out trim sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xt5 out trim sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xt6 out trim sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xt7 out trim sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xt8 out trim sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xt9 out trim sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xt10 out trim sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xt11 out trim sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xt12 out trim sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xt13 out trim sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xt14 out trim sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xt15 out trim sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xt16 out trim sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* comparator inputs and wire
ccmp1 out 0 15f
ccmp2 out 0 15f
cwire out 0 20f
.ends sampling_load

* dc paths: unity feedback at the balanced point, and the cmfb steady state
vdp outp dcp 0
vdn outn dcn 0
ldcp dcp sump 1e12
ldcn dcn sumn 1e12
* The clamp keeps the helper from dragging the tail gate below ground, where the cmfb
* switches conduct back into vbn and give a second, false operating point.
bcm cmdc 0 v = max(0.3, min(1.5, v(vbn) + 0.5*(v(outp) + v(outn)) - v(vcm)))
lcm cmdc vcmfb 1e12
.nodeset v(outp)=0.9 v(outn)=0.9 v(sump)=0.9 v(sumn)=0.9 v(oap)=0.9 v(oan)=0.9 v(vcmfb)=0.7
* the swapped frame's reset latch is opaque with ph1 held low, so its state is set here
.nodeset v(xota.helds)=0

* kT/C at the run's temperature and cap corner, from one MIM unit and a plain resistor
rkt kt 0 1meg
xkt kt 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

.control
* differential output noise of the amplify network, heavy load
* each noise run leaves its integrated totals as the current plot
noise v(outp,outn) vcm0 dec 20 1k 10g
let vout2 = onoise_total^2
set outplot = $curplot

* unit kT/C, then the sampled term 2kT/(C1 + C2) with C1 + C2 = 79 units
noise v(kt) vcm0 dec 20 1 1e12
let ktu = onoise_total^2
let sampled2 = 2*ktu/79

let ota2 = {$outplot}.vout2/4
let input_noise_uv = 1e6*sqrt(ota2 + sampled2)
let ota_noise_uv = 1e6*sqrt(ota2)
let sampled_noise_uv = 1e6*sqrt(sampled2)
echo "input_noise_uv = $&input_noise_uv"
echo "noise estimate from .noise, not a periodic analysis: ota $&ota_noise_uv uV through a stage gain of 2, sampled kT/C $&sampled_noise_uv uV"
.endc

.end
