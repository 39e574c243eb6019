* mdac core: the ota and both capacitor sets, drawn as one cell
* The ota outputs (otap, otan) and the capacitor sets' output lines (outp, outn) are separate
* ports, joined in the level above, so that a bench can break the differential loop at the
* extracted core. cmr and vcmfb are the two ends of the common-mode loop, joined likewise.

.subckt mdac_core vinp vinn outp outn otap otan cmr vcmfb vrefp vrefn vcm vbn vbcn vbcp vbp
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb first firsts qh ql ha la hb lb
+ trima0 trima1 trima2 trima3 trima4 trima5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5
+ vdda vssa vddd vssd

* the p half drives the inverting input
xota sumn sump otap otan cmr vcmfb vcm vbn vbcn vbcp vbp ph1 ph1b ph2 ph2b first firsts vdda vssa vddd vssd ota

* set a takes the pixel in a normal frame (first), set b in a swapped one (firsts)
xseta vinp vinn outp outn sump sumn vrefp vrefn vcm ph1 ph1b ph1e ph1eb ph2 ph2b
+ ph2e first firsts qh ql ha la trima0 trima1 trima2 trima3 trima4 trima5
+ vdda vssa vddd vssd capset
xsetb vinp vinn outp outn sump sumn vrefp vrefn vcm ph2 ph2b ph2e ph2eb ph1 ph1b
+ ph1e firsts first qh ql hb lb trimb0 trimb1 trimb2 trimb3 trimb4 trimb5
+ vdda vssa vddd vssd capset

* wire estimates between the sets and the ota
cwsump sump vssa 8f
cwsumn sumn vssa 8f
cwoutp outp vssa 15f
cwoutn outn vssa 15f
* Each summing node sees its own output through 2.4 fF (p) and 4.5 fF (n) of wiring in the drawn
* core, the channel's leads and the ota's own input and output runs, and the other output through
* 1.0 fF. This coupling is not switched: it carries the previous pass's output into the next.
cwfbp sump outp 3.5f
cwfbn sumn outn 3.5f
cwxp sump outn 1f
cwxn sumn outp 1f
.ends mdac_core
