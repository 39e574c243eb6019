clock generator timing check

.param vdd=1.8
.param vddd=vdd
.param period=666.67n

vddd vddd 0 {vddd}
vmid mid 0 {vddd/2}

* bench clock, 1.5 MHz with 1 ns edges
vclk clksrc 0 pulse(0 {vddd} 100n 1n 1n {period/2-1n} {period})
rclk clksrc clk 100

xdut clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb strobe vddd 0 clockgen

* switch loads
cph1 ph1 0 300f
cph1b ph1b 0 300f
cph2 ph2 0 300f
cph2b ph2b 0 300f
cph1e ph1e 0 150f
cph1eb ph1eb 0 150f
cph2e ph2e 0 150f
cph2eb ph2eb 0 150f

* strobe load, the two comparators
vcm vcm 0 0.9
vrefp vrefp 0 1.15
vrefn vrefn 0 0.65
vcmp vcmp 0 {vddd}
xhigh vcm vcm vcm vcm vrefp vrefn vcm 0 0 ph1 ph2 strobe qh qhb vcmp 0 vcmp 0 comparator
xlow vcm vcm vcm vcm vrefn vrefp vcm 0 0 ph1 ph2 strobe ql qlb vcmp 0 vcmp 0 comparator

.control
save clk ph1 ph2 ph1b ph2b ph1e ph2e strobe mid vddd vddd#branch
tran 0.5n 1.5u 0 20p

* second clock period, rising edge near 767 ns and falling edge near 1100 ns
meas tran clk_rise when v(clk)=v(mid) rise=1 td=700n
meas tran clk_fall when v(clk)=v(mid) fall=1 td=700n
meas tran ph1_rise when v(ph1)=v(mid) rise=1 td=700n
meas tran ph1_fall when v(ph1)=v(mid) fall=1 td=700n
meas tran ph2_rise when v(ph2)=v(mid) rise=1 td=700n
meas tran ph2_fall when v(ph2)=v(mid) fall=1 td=700n
meas tran ph1e_fall when v(ph1e)=v(mid) fall=1 td=700n
meas tran ph2e_fall when v(ph2e)=v(mid) fall=1 td=700n
meas tran ph1e_rise when v(ph1e)=v(mid) rise=1 td=700n
meas tran ph2e_rise when v(ph2e)=v(mid) rise=1 td=700n
meas tran ph1b_rise when v(ph1b)=v(mid) rise=1 td=1000n
meas tran ph2b_rise when v(ph2b)=v(mid) rise=1 td=700n
meas tran ph1b_fall when v(ph1b)=v(mid) fall=1 td=700n
meas tran ph2b_fall when v(ph2b)=v(mid) fall=1 td=1000n
meas tran st1_rise when v(strobe)=v(mid) rise=1 td=700n
meas tran st1_fall when v(strobe)=v(mid) fall=1 td=700n
meas tran st2_rise when v(strobe)=v(mid) rise=1 td=1000n
meas tran st2_fall when v(strobe)=v(mid) fall=1 td=1000n
let supply_power = -v(vddd)*i(vddd)
meas tran power avg supply_power from=700n to=1366.67n

* ph2 closes at the rising clock edge and ph1 at the falling one, and the gap counts the complements too
let gap_21 = (ph1_rise - ph2_fall)*1e9
let gap_12 = (ph2_rise - ph1_fall)*1e9
let gap_21b = (ph1b_fall - ph2b_rise)*1e9
let gap_12b = (ph2b_fall - ph1b_rise)*1e9
let early_2 = (ph2_fall - ph2e_fall)*1e9
let early_1 = (ph1_fall - ph1e_fall)*1e9
let after_2 = (st1_rise - ph2e_fall)*1e9
let after_1 = (st2_rise - ph1e_fall)*1e9
let width_1 = (st1_fall - st1_rise)*1e9
let width_2 = (st2_fall - st2_rise)*1e9
let lead_2 = (ph2_fall - st1_rise)*1e9
let lead_1 = (ph1_fall - st2_rise)*1e9
let recovery_2 = (ph2_fall - st1_fall)*1e9
let recovery_1 = (ph1_fall - st2_fall)*1e9
let delay_1 = (ph1_rise - clk_rise)*1e9
let delay_2 = (ph2_rise - clk_fall)*1e9
let complement_1 = (ph1b_rise - ph1_fall)*1e9
let complement_2 = (ph2b_rise - ph2_fall)*1e9
let skew_1 = (ph1e_rise - ph1_rise)*1e9
let skew_2 = (ph2e_rise - ph2_rise)*1e9

let gap_ns = min(min(gap_21, gap_12), min(gap_21b, gap_12b))
let early_ns = min(early_1, early_2)
let early_max_ns = max(early_1, early_2)
let strobe_after_ns = min(after_1, after_2)
let strobe_width_ns = min(width_1, width_2)
let strobe_lead_ns = min(lead_1, lead_2)
let recovery_ns = min(recovery_1, recovery_2)
let delay_ns = max(delay_1, delay_2)
let early_skew_ns = max(abs(skew_1), abs(skew_2))
let complement_skew_ns = max(abs(complement_1), abs(complement_2))
let power_uw = power*1e6

echo "gap_ns = $&gap_ns"
echo "early_ns = $&early_ns"
echo "early_max_ns = $&early_max_ns"
echo "strobe_after_ns = $&strobe_after_ns"
echo "strobe_width_ns = $&strobe_width_ns"
echo "strobe_lead_ns = $&strobe_lead_ns"
echo "recovery_ns = $&recovery_ns"
echo "delay_ns = $&delay_ns"
echo "early_skew_ns = $&early_skew_ns"
echo "complement_skew_ns = $&complement_skew_ns"
echo "power_uw = $&power_uw"
.endc

.end
