settle: residue of set a after the pixel, both signs, middle trim code
.include $ROOT/circuit/mdac.spice

* supplies and references through 100 ohm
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

* 1.5 MHz clock, rising edges at 100 ns + k 666.67 ns
vclk clk_source 0 pulse(0 {vddd} 99.5n 1n 1n 332.333n 666.667n)
rclk clk_source clk 50

* a warm-up frame at 766.67 ns lets the cmfb recover from the first clock edges;
* the measured frames start at 2100 ns (+0.5 V) and 3433.33 ns (-0.5 V), and the run ends with
* the -0.5 V frame's H1
vfirst first 0 pwl(0 0 433.333n 0 434.333n {vddd} 1100n {vddd} 1101n 0 1766.667n 0 1767.667n {vddd} 2433.334n {vddd} 2434.334n 0
+ 3100.001n 0 3101.001n {vddd} 3766.667n {vddd} 3767.667n 0)
vpixp pixp_source 0 pwl(0 0.9 1453.333n 0.9 1458.333n 1.15 2786.667n 1.15 2791.667n 0.65)
rpixp pixp_source vinp 2k
vpixn pixn_source 0 pwl(0 0.9 1453.333n 0.9 1458.333n 0.65 2786.667n 0.65 2791.667n 1.15)
rpixn pixn_source vinn 2k

* middle trim code on both sets
vta5 trima5 0 {vddd}
vtb5 trimb5 0 {vddd}
vtrimlow triml 0 0

xclock clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb strobe vddd vssd clockgen
xmdac vinp vinn outp outn vrefp vrefn vcm iref ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+ first 0 qh ql ha la hb lb triml triml triml triml triml trima5
+ triml triml triml triml triml trimb5 vdda vssa vddd vssd mdac
xhigh vinp vinn outp outn vrefp vrefn vcm first 0 ph1 ph2 strobe qh qhb vdda vssa vddd vssd comparator
xlow vinp vinn outp outn vrefn vrefp vcm first 0 ph1 ph2 strobe ql qlb vdda vssa vddd vssd comparator

* gear integration: under the trapezoidal rule a kit latch holding its state has flipped
.options reltol=1e-5 abstol=1e-14 vntol=1e-7 method=gear klu
.control
save v(outp) v(outn)
tran 0.1n 4.11u 0 5n
let vres = v(outp) - v(outn)
wrdata settle_residue.txt vres
echo "value edge_plus = 2.433334e-06"
echo "value end_plus = 2.765667e-06"
echo "value edge_minus = 3.766667e-06"
echo "value end_minus = 4.099001e-06"
.endc
.end
