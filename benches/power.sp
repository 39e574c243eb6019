power: whole column with its synthesised logic, back-to-back frames at 250 kS/s
.include $ROOT/circuit/mdac.spice
.include $ROOT/circuit/column.spice
.include $ROOT/build/logic/adc_ctrl.spice

* supplies; the bias current and references come from their own sources
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vssa vssa 0 0
vssd vssd 0 0
vbench vbench 0 {vdd}
vrefp refp_source 0 1.15
rrefp refp_source vrefp 100
vrefn refn_source 0 0.65
rrefn refn_source vrefn 100
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 100
iref vbench iref 5u

vclk clk_source 0 pulse(0 {vddd} 99.5n 1n 1n 332.333n 666.667n)
rclk clk_source clk 50
vreset rst_n 0 pwl(0 0 50n 0 51n {vddd})
vstart start 0 pwl(0 0 200n 0 201n {vddd})

* a mid-range pixel, 0.2 V differential
vpixp pixp_source 0 1.0
rpixp pixp_source vinp 2k
vpixn pixn_source 0 0.8
rpixn pixn_source vinn 2k

* middle trim code
vta5 trima5 0 {vddd}
vtb5 trimb5 0 {vddd}
vtrimlow triml 0 0

xcolumn vinp vinn vrefp vrefn vcm iref clk first firsts ha la hb lb
+ triml triml triml triml triml trima5 triml triml triml triml triml trimb5
+ vdda vssa vddd vssd column
xlogic clk rst_n start ha la hb lb firstraw firstsraw dout0 dout1 dout2 dout3 dout4 dout5 dout6
+ dout7 dout8 dout9 dvalid vddd vssd adc_ctrl
xbfirst firstraw vssd vssd vddd vddd first sky130_fd_sc_hd__buf_2
xbfirsts firstsraw vssd vssd vddd vddd firsts sky130_fd_sc_hd__buf_2

* output loads
cd0 dout0 0 10f
cd1 dout1 0 10f
cd2 dout2 0 10f
cd3 dout3 0 10f
cd4 dout4 0 10f
cd5 dout5 0 10f
cd6 dout6 0 10f
cd7 dout7 0 10f
cd8 dout8 0 10f
cd9 dout9 0 10f
cdv dvalid 0 10f

.options method=gear klu
.control
save i(vdda) i(vddd) i(vrefp) i(vrefn) i(vvcm) i(vbench) v(dvalid) v(vdda) v(vddd)
* the first frame after start; the analog part begins at its operating point
tran 5n 4.8u
meas tran analog_current avg i(vdda) from=0.766667u to=4.766667u
meas tran digital_current avg i(vddd) from=0.766667u to=4.766667u
meas tran refp_current avg i(vrefp) from=0.766667u to=4.766667u
meas tran refn_current avg i(vrefn) from=0.766667u to=4.766667u
meas tran vcm_current avg i(vvcm) from=0.766667u to=4.766667u
meas tran bias_current avg i(vbench) from=0.766667u to=4.766667u
meas tran analog_supply avg v(vdda) from=0.766667u to=4.766667u
meas tran digital_supply avg v(vddd) from=0.766667u to=4.766667u
let analog_mw = -1e3 * analog_current * analog_supply
let digital_mw = -1e3 * digital_current * digital_supply
let power_mw = analog_mw + digital_mw
let reference_mw = -1e3 * (refp_current * 1.15 + refn_current * 0.65 + vcm_current * 0.9 + bias_current * analog_supply)
echo "power_mw = $&power_mw"
echo "analog_mw = $&analog_mw"
echo "digital_mw = $&digital_mw"
echo "reference_mw = $&reference_mw"
.endc
.end
