.subckt comparator vinp vinn resp resn refp refn vcm first firsts ph1 ph2 strobe q qb vdda vssa vddd vssd

* H0 levels re-timed in the other phase: a normal frame's in ph2, a swapped frame's in ph1
xret first ph2 vssd vssd vddd vddd frame sky130_fd_sc_hd__dlxtp_1
xrets firsts ph1 vssd vssd vddd vddd frames sky130_fd_sc_hd__dlxtp_1
cw_frame frame vssd 2f
cw_frames frames vssd 2f

* pixel select in H0, ph1 of a normal frame or ph2 of a swapped one, residue otherwise
xsel1 frame ph1 frames ph2 vssd vssd vddd vddd seln sky130_fd_sc_hd__a22oi_2 $ gates of the wide switches and the reset timer
xsel2 seln vssd vssd vddd vddd sel sky130_fd_sc_hd__inv_2 $ gates of the wide switches and the reset timer
cw_seln seln vssd 2f
cw_sel sel vssd 3f

* reset of the latch inputs in the first few ns of H0, so that the pixel reaches the signal
* plates long before set a samples it and the kick on the pixel line has settled
xslown1 slow sel slowmid vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved pull-down on six units sets the reset pulse, 30 ns to 40 ns; two of l=8 because l=20 fails the model check at ss
xslown2 slowmid sel vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second half of the starved pull-down
xslowp slow sel vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ quick recharge when H0 ends
xslowc1 slow vssa sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xslowc2 slow vssa sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xslowc3 slow vssa sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xslowc4 slow vssa sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xslowc5 slow vssa sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xslowc6 slow vssa sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xslow1 slow vssd vssd vddd vddd late sky130_fd_sc_hd__inv_1
xslow2 late vssd vssd vddd vddd early sky130_fd_sc_hd__inv_1
xrst1 sel early vssd vssd vddd vddd rstn sky130_fd_sc_hd__nand2_1
xrst2 rstn vssd vssd vddd vddd rst sky130_fd_sc_hd__inv_1
cw_slow slow vssa 2f
cw_slowmid slowmid vssa 1f
cw_rstn rstn vssd 2f
cw_rst rst vssd 2f

* the outer plates follow the reset one delay later, so the latch inputs float before any plate moves
xdly rst vssd vssd vddd vddd rstd sky130_fd_sc_hd__clkdlybuf4s50_1
xdlyn rstd vssd vssd vddd vddd rstdn sky130_fd_sc_hd__inv_1
cw_rstd rstd vssd 2f
cw_rstdn rstdn vssd 2f

* pixel plates after the reset
xpix1 sel rstdn vssd vssd vddd vddd pixn sky130_fd_sc_hd__nand2_2 $ gates of the wide switches
xpix2 pixn vssd vssd vddd vddd pix sky130_fd_sc_hd__inv_2 $ gates of the wide switches
cw_pixn pixn vssd 2f
cw_pix pix vssd 2f

* latch input reset
* lvt pfets are drawn at their 0.35 um minimum length
xmrgp gp rst vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, minimum width: its leakage drains the floating inputs at ff_hot
xmrgpb gp rstn vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, minimum width: its leakage drains the floating inputs at ff_hot
xmrgn gn rst vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, minimum width: its leakage drains the floating inputs at ff_hot
xmrgnb gn rstn vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, minimum width: its leakage drains the floating inputs at ff_hot

* signal capacitors, 8 units a side against about 20 fF of latch input
xcsp1 gp sp sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcsp2 gp sp sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcsp3 gp sp sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcsp4 gp sp sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcsp5 gp sp sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcsp6 gp sp sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcsp7 gp sp sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcsp8 gp sp sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcsn1 gn sn sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcsn2 gn sn sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcsn3 gn sn sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcsn4 gn sn sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcsn5 gn sn sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcsn6 gn sn sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcsn7 gn sn sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcsn8 gn sn sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* reference capacitors, a quarter of the signal capacitors
xcrp1 gp rp sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcrp2 gp rp sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcrn1 gn rn sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcrn2 gn rn sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
cw_gp gp vssa 3f
cw_gn gn vssa 3f
cw_sp sp vssa 3f
cw_sn sn vssa 3f
cw_rp rp vssa 2f
cw_rn rn vssa 2f

* signal plates to the residue
* the strobe pulls both latch inputs down by about 0.1 V, and a plate switch whose resistance differs
* between the two sides turns that into a threshold error, so the plate switches are wide lvt devices
xmresp sp seln resp vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide lvt for a low, even resistance
xmrespb sp sel resp vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide lvt for a low, even resistance
xmresn sn seln resn vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide lvt for a low, even resistance
xmresnb sn sel resn vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide lvt for a low, even resistance

* signal plates to the pixel
xmpixp sp pix vinp vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide lvt for a low, even resistance
xmpixpb sp pixn vinp vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide lvt for a low, even resistance
xmpixn sn pix vinn vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide lvt for a low, even resistance
xmpixnb sn pixn vinn vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide lvt for a low, even resistance

* signal plates to vcm during reset
xmcsp sp rstd vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, 2 um against the junctions of the wide plate switches
xmcspb sp rstdn vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, 2 um against the junctions of the wide plate switches
xmcsn sn rstd vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, 2 um against the junctions of the wide plate switches
xmcsnb sn rstdn vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, 2 um against the junctions of the wide plate switches

* reference plates to vcm during reset, crossed references afterwards
xmcrp rp rstd vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ even resistance at both reference levels
xmcrpb rp rstdn vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ even resistance at both reference levels
xmcrn rn rstd vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ even resistance at both reference levels
xmcrnb rn rstdn vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ even resistance at both reference levels
xmrfp rp rstdn refn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ even resistance at both reference levels
xmrfpb rp rstd refn vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ even resistance at both reference levels
xmrfn rn rstdn refp vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ even resistance at both reference levels
xmrfnb rn rstd refp vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ even resistance at both reference levels

* strobe buffer
xclk strobe vssd vssd vddd vddd clki sky130_fd_sc_hd__buf_2 $ drives the tail and four precharge gates
cw_clki clki vssa 3f

* dynamic latch
xmtail tail clki vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long and narrow for a slow kick
xm1 xp gp tail vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2 of gate keeps the offset near 5 mV
xm2 xn gn tail vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2 of gate keeps the offset near 5 mV
xm3 op on xp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch, long enough to match
xm4 on op xn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch, long enough to match
xm5 op on vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch, long enough to match
xm6 on op vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch, long enough to match
xm7 op clki vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge in well under a half period
xm8 on clki vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge in well under a half period
xm9 xp clki vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge in well under a half period
xm10 xn clki vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge in well under a half period
cw_tail tail vssa 2f
cw_xp xp vssa 2f
cw_xn xn vssa 2f
cw_op op vssa 2f
cw_on on vssa 2f

* decision hold
* buffers keep the hold latch's state off the latch nodes, which would otherwise add hysteresis
xbp op vssd vssd vddd vddd setn sky130_fd_sc_hd__buf_1
xbn on vssd vssd vddd vddd clrn sky130_fd_sc_hd__buf_1
xsrq setn sqb vssd vssd vddd vddd sq sky130_fd_sc_hd__nand2_1
xsrqb clrn sq vssd vssd vddd vddd sqb sky130_fd_sc_hd__nand2_1
* output buffers: the digit line runs across the drawn core to both capsets (139 fF to 158 fF extracted),
* which left the hold latch half set when the strobe ended at ss_cold; the latch's own nodes now see one gate
xbq sq vssd vssd vddd vddd q sky130_fd_sc_hd__buf_2 $ drives the digit line
xbqb sqb vssd vssd vddd vddd qb sky130_fd_sc_hd__buf_2 $ same load on the other latch node, for symmetry
cw_setn setn vssd 2f
cw_clrn clrn vssd 2f
cw_sq sq vssd 1f
cw_sqb sqb vssd 1f
cw_q q vssd 3f
cw_qb qb vssd 3f

.ends
