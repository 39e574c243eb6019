* whole column with its control logic in d_cosim

.subckt adc vinp vinn vrefp vrefn vcm iref clk rst_n start swap
+ trima0 trima1 trima2 trima3 trima4 trima5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid
+ dext0 dext1 dext2 dext3 dext4 dext5 dext6 dext7 dext8 dext9 dext10 dext11 dext12
+ vdda vssa vddd vssd

xcolumn vinp vinn vrefp vrefn vcm iref clk firstd firstsd ha la hb lb
+ trima0 trima1 trima2 trima3 trima4 trima5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5
+ vdda vssa vddd vssd column

ain [swap clk rst_n start ha la hb lb]
+ [d_swap d_clk d_rst_n d_start d_ha d_la d_hb d_lb] adc_to_logic
alogic [d_swap d_clk d_rst_n d_start d_ha d_la d_hb d_lb]
+ [d_first d_first_swap
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid
+ d_dext12 d_dext11 d_dext10 d_dext9 d_dext8 d_dext7 d_dext6 d_dext5 d_dext4 d_dext3 d_dext2 d_dext1 d_dext0]
+ adc_logic
aout [d_first d_first_swap
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid
+ d_dext12 d_dext11 d_dext10 d_dext9 d_dext8 d_dext7 d_dext6 d_dext5 d_dext4 d_dext3 d_dext2 d_dext1 d_dext0]
+ [first firsts
+ dout9b dout8b dout7b dout6b dout5b dout4b dout3b dout2b dout1b dout0b dvalidb
+ dext12b dext11b dext10b dext9b dext8b dext7b dext6b dext5b dext4b dext3b dext2b dext1b dext0b]
+ adc_to_analog

* kit buffers after the bridges, so no switch is driven straight from a bridge
xbfirst first vssd vssd vddd vddd firstd sky130_fd_sc_hd__buf_2
xbfirsts firsts vssd vssd vddd vddd firstsd sky130_fd_sc_hd__buf_2
xbd0 dout0b vssd vssd vddd vddd dout0 sky130_fd_sc_hd__buf_2
xbd1 dout1b vssd vssd vddd vddd dout1 sky130_fd_sc_hd__buf_2
xbd2 dout2b vssd vssd vddd vddd dout2 sky130_fd_sc_hd__buf_2
xbd3 dout3b vssd vssd vddd vddd dout3 sky130_fd_sc_hd__buf_2
xbd4 dout4b vssd vssd vddd vddd dout4 sky130_fd_sc_hd__buf_2
xbd5 dout5b vssd vssd vddd vddd dout5 sky130_fd_sc_hd__buf_2
xbd6 dout6b vssd vssd vddd vddd dout6 sky130_fd_sc_hd__buf_2
xbd7 dout7b vssd vssd vddd vddd dout7 sky130_fd_sc_hd__buf_2
xbd8 dout8b vssd vssd vddd vddd dout8 sky130_fd_sc_hd__buf_2
xbd9 dout9b vssd vssd vddd vddd dout9 sky130_fd_sc_hd__buf_2
xbvalid dvalidb vssd vssd vddd vddd dvalid sky130_fd_sc_hd__buf_2
xbe0 dext0b vssd vssd vddd vddd dext0 sky130_fd_sc_hd__buf_2
xbe1 dext1b vssd vssd vddd vddd dext1 sky130_fd_sc_hd__buf_2
xbe2 dext2b vssd vssd vddd vddd dext2 sky130_fd_sc_hd__buf_2
xbe3 dext3b vssd vssd vddd vddd dext3 sky130_fd_sc_hd__buf_2
xbe4 dext4b vssd vssd vddd vddd dext4 sky130_fd_sc_hd__buf_2
xbe5 dext5b vssd vssd vddd vddd dext5 sky130_fd_sc_hd__buf_2
xbe6 dext6b vssd vssd vddd vddd dext6 sky130_fd_sc_hd__buf_2
xbe7 dext7b vssd vssd vddd vddd dext7 sky130_fd_sc_hd__buf_2
xbe8 dext8b vssd vssd vddd vddd dext8 sky130_fd_sc_hd__buf_2
xbe9 dext9b vssd vssd vddd vddd dext9 sky130_fd_sc_hd__buf_2
xbe10 dext10b vssd vssd vddd vddd dext10 sky130_fd_sc_hd__buf_2
xbe11 dext11b vssd vssd vddd vddd dext11 sky130_fd_sc_hd__buf_2
xbe12 dext12b vssd vssd vddd vddd dext12 sky130_fd_sc_hd__buf_2
cwfirst firstd vssd 20f
cwfirsts firstsd vssd 20f
.ends adc

.model adc_to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model adc_logic d_cosim simulation="$ROOT/build/cosim/adc_cosim.so" delay=100p
.model adc_to_analog dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p
