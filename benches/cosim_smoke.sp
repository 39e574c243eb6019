control logic co-simulation smoke test

.param vddd=1.8
.param period=666.67n

vdd vddd 0 {vddd}

* bench clock, reset, one start pulse across the falling edge near 1 us
vclk clk 0 pulse(0 {vddd} 0 1n 1n {period/2-1n} {period})
vrst rst_n 0 pwl(0 0 200n 0 201n {vddd})
vstart start 0 pwl(0 0 500n 0 501n {vddd} 1100n {vddd} 1101n 0)

* held digits: set A +1 and set B -1, so dout = 682 (1010101010)
vha ha 0 {vddd}
vla la 0 {vddd}
vhb hb 0 0
vlb lb 0 0

* normal frames
vswap swap 0 0

ain [swap clk rst_n start ha la hb lb]
+ [d_swap d_clk d_rst_n d_start d_ha d_la d_hb d_lb] to_logic
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

alogic [d_swap d_clk d_rst_n d_start d_ha d_la d_hb d_lb]
+ [d_first d_first_swap
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid
+ d_dext12 d_dext11 d_dext10 d_dext9 d_dext8 d_dext7 d_dext6 d_dext5 d_dext4 d_dext3 d_dext2 d_dext1 d_dext0]
+ adc_logic
.model adc_logic d_cosim simulation="$ROOT/build/cosim/adc_cosim.so" delay=100p

aout [d_first d_first_swap
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid]
+ [first firsts dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid] to_analog
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p

.control
set num_threads=1
save first firsts dvalid dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
tran 1n 7u

* the result loads at the falling edge near 5.67 us
meas tran first_rise when v(first)=0.9 rise=1
meas tran first_fall when v(first)=0.9 fall=1
meas tran first_swap_max max v(firsts)
meas tran dvalid_rise when v(dvalid)=0.9 rise=1
let code = 0
foreach bit 9 8 7 6 5 4 3 2 1 0
  meas tran level find v(dout$bit) at=6u
  let code = 2 * code + (level gt 0.9)
end
echo "dout = $&code"
.endc

.end
