* mdac: the bias and the drawn core, set a sampling in ph1 and set b sampling in ph2

.subckt mdac vinp vinn outp outn vrefp vrefn vcm iref
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb first firsts qh ql ha la hb lb
+ trima0 trima1 trima2 trima3 trima4 trima5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5
+ vdda vssa vddd vssd

xbias iref vbn vbcn vbcp vbp vdda vssa bias

* the loop-break ports of the core are joined here
xcore vinp vinn outp outn outp outn vcmfb vcmfb vrefp vrefn vcm vbn vbcn vbcp vbp
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb first firsts qh ql ha la hb lb
+ trima0 trima1 trima2 trima3 trima4 trima5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5
+ vdda vssa vddd vssd mdac_core
.ends mdac
