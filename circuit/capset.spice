* flip-around capacitor set with bridged trim array, one of two in the mdac

.subckt capset vinp vinn outp outn sump sumn vrefp vrefn vcm
+ samp sampb sampe sampeb amp ampb ampe firstpix firstspare qh ql heldh heldl
+ trim0 trim1 trim2 trim3 trim4 trim5 vdda vssa vddd vssd

* H0 levels re-timed while they cannot act: the pixel frame's in amp, the spare frame's in samp
xpixlat firstpix amp vssd vssd vddd vddd pix sky130_fd_sc_hd__dlxtp_1
xsparelat firstspare samp vssd vssd vddd vddd spare sky130_fd_sc_hd__dlxtp_1
xselpix samp pix vssd vssd vddd vddd selpix sky130_fd_sc_hd__and2_1
xselres sampb pix vssd vssd vddd vddd selres sky130_fd_sc_hd__nor2_1

* decision latch, open from the early phase's fall to the end of sampling
* Opened with samp, it copied the comparators' stale digit as the other set's pass began, and the
* held digits' coupling to the summing nodes put that digit into the pass (about 0.1 % of the DAC
* step on the extraction; design notes, Layout).
xholdh qh window vssd vssd vddd vddd heldh sky130_fd_sc_hd__dlxtp_1
xholdl ql window vssd vssd vddd vddd heldl sky130_fd_sc_hd__dlxtp_1
xdown heldh heldl vssd vssd vddd vddd down sky130_fd_sc_hd__nor2_1
xmid heldh down vssd vssd vddd vddd zero sky130_fd_sc_hd__nor2_1

* bridge node reset in H0, early phase, whichever pass the set makes there
xreset pix sampe spare ampe vssd vssd vddd vddd reset sky130_fd_sc_hd__a22o_1

* dac selects, gated by amp
xampkeep amp keep vssd vssd vddd vddd ampkeep sky130_fd_sc_hd__and2_1
xdacup ampkeep heldh vssd vssd vddd vddd dacup sky130_fd_sc_hd__and2_1
xdacdown ampkeep down vssd vssd vddd vddd dacdown sky130_fd_sc_hd__and2_1
xdaczero amp zerospare vssd vssd vddd vddd daczero sky130_fd_sc_hd__and2_1

* spare pass in h0 with a zero decision
* the other set's dac switches, opening at vrefp and vrefn as the ota reset lets go, leave the
* decision held from the frame before on the ota inputs; spare moves only in samp, so no select glitches
xkeep spare vssd vssd vddd vddd keep sky130_fd_sc_hd__inv_1
xzerospare zero spare vssd vssd vddd vddd zerospare sky130_fd_sc_hd__or2_1
xflip amp selres vssd vssd vddd vddd flip sky130_fd_sc_hd__or2_1

* complements for the gates
xselpixb selpix vssd vssd vddd vddd selpixb sky130_fd_sc_hd__inv_1
xselresb selres vssd vssd vddd vddd selresb sky130_fd_sc_hd__inv_1
xresetb reset vssd vssd vddd vddd resetb sky130_fd_sc_hd__inv_1
xdacupb dacup vssd vssd vddd vddd dacupb sky130_fd_sc_hd__inv_1
xdacdownb dacdown vssd vssd vddd vddd dacdownb sky130_fd_sc_hd__inv_1
xdaczerob daczero vssd vssd vddd vddd daczerob sky130_fd_sc_hd__inv_1
xflipb flip vssd vssd vddd vddd flipb sky130_fd_sc_hd__inv_1

* trim code drivers
xt0 trim0 vssd vssd vddd vddd t0 sky130_fd_sc_hd__buf_1
xt1 trim1 vssd vssd vddd vddd t1 sky130_fd_sc_hd__buf_1
xt2 trim2 vssd vssd vddd vddd t2 sky130_fd_sc_hd__buf_1
xt3 trim3 vssd vssd vddd vddd t3 sky130_fd_sc_hd__buf_1
xt4 trim4 vssd vssd vddd vddd t4 sky130_fd_sc_hd__buf_1
xt5 trim5 vssd vssd vddd vddd t5 sky130_fd_sc_hd__buf_1
xt0b trim0 vssd vssd vddd vddd t0b sky130_fd_sc_hd__inv_1
xt1b trim1 vssd vssd vddd vddd t1b sky130_fd_sc_hd__inv_1
xt2b trim2 vssd vssd vddd vddd t2b sky130_fd_sc_hd__inv_1
xt3b trim3 vssd vssd vddd vddd t3b sky130_fd_sc_hd__inv_1
xt4b trim4 vssd vssd vddd vddd t4b sky130_fd_sc_hd__inv_1
xt5b trim5 vssd vssd vddd vddd t5b sky130_fd_sc_hd__inv_1
xwindow sampb sampe vssd vssd vddd vddd window sky130_fd_sc_hd__nor2_1

* the p half samples vinp and flips onto outp, the n half mirrors it with the references swapped
xhalfp vinp outp sump vrefp vrefn vcm sampe sampeb amp ampb selpix selpixb selres selresb
+ flip flipb dacup dacupb dacdown dacdownb daczero daczerob reset resetb
+ t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b vdda vssa capset_half
xhalfn vinn outn sumn vrefn vrefp vcm sampe sampeb amp ampb selpix selpixb selres selresb
+ flip flipb dacup dacupb dacdown dacdownb daczero daczerob reset resetb
+ t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b vdda vssa capset_half

* wire estimates
cw1 selpix vssd 4f
cw2 selres vssd 4f
cw3 flip vssd 4f
cw4 dacup vssd 4f
cw5 dacdown vssd 4f
cw6 daczero vssd 4f
cw7 reset vssd 4f
cw8 heldh vssd 6f
cw9 heldl vssd 6f
cw10 spare vssd 2f
cw11 keep vssd 2f
cw12 ampkeep vssd 2f
cw13 window vssd 2f
.ends capset

* one half: C1 = 39u, C2 = 39u, a bridge of one unit drawn 1.505 um square onto the trim node
* C2 once carried u/2 more (two units in series) to centre the trim at code 32; the drawn core
* puts about as much between each summing node and the outputs (mdac_core), so C2 is 39u here
.subckt capset_half in out sum refup refdown vcm sampe sampeb amp ampb selpix selpixb
+ selres selresb flip flipb dacup dacupb dacdown dacdownb daczero daczerob reset resetb
+ t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b vdda vssa

* capacitors, top plate on the summing side
xc1 top bottom1 capset_units39
xc2 top bottom2 capset_units39
* 1.505 um: 0.67 % above a unit, which centres the trim span in the window of the step and
* range rows at every corner (design notes, Capacitor set)
xbridge bridge top sky130_fd_pr__cap_mim_m3_1 w=1.505 l=1.505
xtrim0 bridge bit0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xtrim1 bridge bit1 capset_units2
xtrim2 bridge bit2 capset_units4
xtrim3 bridge bit3 capset_units8
xtrim4 bridge bit4 capset_units16
xtrim5 bridge bit5 capset_units32

* sampling, top plate opens first
* top plate switch kept small: its charge sets the sampled offset
xstop top vcm sampe sampeb vdda vssa capset_switch wn=2 wp=4
* 4/8: 1 kohm on 215 fF, 0.2 ns, against the 2 kohm pixel source
xsin1 bottom1 in selpix selpixb vdda vssa capset_switch wn=4 wp=8
xsin2 bottom2 in selpix selpixb vdda vssa capset_switch wn=4 wp=8
xsres1 bottom1 out selres selresb vdda vssa capset_switch wn=4 wp=8

* amplify: flip C2 onto the output, C1 onto the dac
* in the loop, so 6/12 keeps their pole past 1 GHz
* C2's switch sets how far the dac step departs from the gain, but four times as wide it slowed
* settling by 18 ns at tt (design notes, Capacitor set)
xsflip bottom2 out flip flipb vdda vssa capset_switch wn=6 wp=12
xssum top sum amp ampb vdda vssa capset_switch wn=6 wp=12
xsup bottom1 refup dacup dacupb vdda vssa capset_switch wn=6 wp=12
xsdown bottom1 refdown dacdown dacdownb vdda vssa capset_switch wn=6 wp=12
xszero bottom1 vcm daczero daczerob vdda vssa capset_switch wn=6 wp=12

* the floating bridge node reset in H0, minimum size for least leakage
xsbridge bridge vcm reset resetb vdda vssa capset_switch wn=0.5 wp=1

* trim bits follow C1 when set, else sit at vcm; width grows with the group
xb0on bit0 bottom1 t0 t0b vdda vssa capset_switch wn=1 wp=2
xb0off bit0 vcm t0b t0 vdda vssa capset_switch wn=1 wp=2
xb1on bit1 bottom1 t1 t1b vdda vssa capset_switch wn=1 wp=2
xb1off bit1 vcm t1b t1 vdda vssa capset_switch wn=1 wp=2
xb2on bit2 bottom1 t2 t2b vdda vssa capset_switch wn=1 wp=2
xb2off bit2 vcm t2b t2 vdda vssa capset_switch wn=1 wp=2
xb3on bit3 bottom1 t3 t3b vdda vssa capset_switch wn=2 wp=4
xb3off bit3 vcm t3b t3 vdda vssa capset_switch wn=2 wp=4
xb4on bit4 bottom1 t4 t4b vdda vssa capset_switch wn=2 wp=4
xb4off bit4 vcm t4b t4 vdda vssa capset_switch wn=2 wp=4
xb5on bit5 bottom1 t5 t5b vdda vssa capset_switch wn=4 wp=8
xb5off bit5 vcm t5b t5 vdda vssa capset_switch wn=4 wp=8

* wire estimates; the bridge node one sets the trim step
* the top plates' links pass over the units' lower plates: 15.2 fF onto C1 and 14.8 fF onto C2
* in the drawn core, so C1 and C2 each take 15 fF here
cwtop top vssa 10f
cwtb1 top bottom1 15f
cwtb2 top bottom2 15f
cwb1 bottom1 vssa 12f
cwb2 bottom2 vssa 10f
cwbridge bridge vssa 7f
.ends capset_half

* transmission gate, bulks on the analog rails
* low-vt devices, because a standard pair passes vcm with 30 kohm at ss_cold
.subckt capset_switch a b on onb vdda vssa wn=2 wp=4
xn a on b vssa sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp a onb b vdda sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends capset_switch

* unit groups, every unit its own instance for its own mismatch draw
.subckt capset_units2 top bottom
xu1 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xu2 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
.ends capset_units2

.subckt capset_units4 top bottom
xu1 top bottom capset_units2
xu2 top bottom capset_units2
.ends capset_units4

.subckt capset_units8 top bottom
xu1 top bottom capset_units4
xu2 top bottom capset_units4
.ends capset_units8

.subckt capset_units16 top bottom
xu1 top bottom capset_units8
xu2 top bottom capset_units8
.ends capset_units16

.subckt capset_units32 top bottom
xu1 top bottom capset_units16
xu2 top bottom capset_units16
.ends capset_units32

.subckt capset_units39 top bottom
xu1 top bottom capset_units32
xu2 top bottom capset_units4
xu3 top bottom capset_units2
xu4 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
.ends capset_units39
