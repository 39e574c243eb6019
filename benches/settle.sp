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
* the measured frames start at 2100 ns (+0.5 V) and 3433.33 ns (-0.5 V), and two small frames
* at 4766.67 ns (+40 mV) and 6100 ns (-40 mV) give set b's own gain for the residue check
vfirst first 0 pwl(0 0 433.333n 0 434.333n {vddd} 1100n {vddd} 1101n 0 1766.667n 0 1767.667n {vddd} 2433.334n {vddd} 2434.334n 0
+ 3100.001n 0 3101.001n {vddd} 3766.667n {vddd} 3767.667n 0
+ 4433.334n 0 4434.334n {vddd} 5100.001n {vddd} 5101.001n 0 5766.667n 0 5767.667n {vddd} 6433.334n {vddd} 6434.334n 0)
vpixp pixp_source 0 pwl(0 0.9 1453.333n 0.9 1458.333n 1.15 2786.667n 1.15 2791.667n 0.65
+ 4120n 0.65 4125n 0.92 5453.333n 0.92 5458.333n 0.88)
rpixp pixp_source vinp 2k
vpixn pixn_source 0 pwl(0 0.9 1453.333n 0.9 1458.333n 0.65 2786.667n 0.65 2791.667n 1.15
+ 4120n 1.15 4125n 0.88 5453.333n 0.88 5458.333n 0.92)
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
save v(outp) v(outn) v(vrefp) v(vrefn) v(hb) v(lb) v(vddd)
tran 0.1n 7.11u 0 5n
let vres = v(outp) - v(outn)
wrdata settle_residue.txt vres

* residue check, H1 and H2 of each frame
meas tran r1_plus find vres at=2765.667n
meas tran r2_plus find vres at=3099.001n
meas tran r1_minus find vres at=4099.001n
meas tran r2_minus find vres at=4432.334n
meas tran r1_small_plus find vres at=5432.334n
meas tran r2_small_plus find vres at=5765.667n
meas tran r1_small_minus find vres at=6765.667n
meas tran r2_small_minus find vres at=7099.001n
let vref = v(vrefp) - v(vrefn)
meas tran vr find vref at=3099.001n
meas tran hb_plus find v(hb) at=3099.001n
meas tran lb_plus find v(lb) at=3099.001n
meas tran hb_minus find v(hb) at=4432.334n
meas tran lb_minus find v(lb) at=4432.334n
meas tran hb_small_plus find v(hb) at=5765.667n
meas tran lb_small_plus find v(lb) at=5765.667n
meas tran hb_small_minus find v(hb) at=7099.001n
meas tran lb_small_minus find v(lb) at=7099.001n
meas tran level find v(vddd) at=1u
echo "value edge_plus = 2.433334e-06"
echo "value end_plus = 2.765667e-06"
echo "value edge_minus = 3.766667e-06"
echo "value end_minus = 4.099001e-06"
echo "value r1_plus = $&r1_plus"
echo "value r2_plus = $&r2_plus"
echo "value r1_minus = $&r1_minus"
echo "value r2_minus = $&r2_minus"
echo "value r1_small_plus = $&r1_small_plus"
echo "value r2_small_plus = $&r2_small_plus"
echo "value r1_small_minus = $&r1_small_minus"
echo "value r2_small_minus = $&r2_small_minus"
echo "value vr = $&vr"
echo "value hb_plus = $&hb_plus"
echo "value lb_plus = $&lb_plus"
echo "value hb_minus = $&hb_minus"
echo "value lb_minus = $&lb_minus"
echo "value hb_small_plus = $&hb_small_plus"
echo "value lb_small_plus = $&lb_small_plus"
echo "value hb_small_minus = $&hb_small_minus"
echo "value lb_small_minus = $&lb_small_minus"
echo "value logic_level = $&level"
.endc
.end
