.subckt ota inp inn outp outn cmr vcmfb vcm vbn vbcn vbcp vbp ph1 ph1b ph2 ph2b first firsts vdda vssa vddd vssd

* tail, gate driven by the cmfb
* Nineteen separate units of the bias reference device hold the current ratio at every
* corner. One wide device drifts by up to 30 % from the 1.18 um reference (narrow-width shift).
xtail1 tail vcmfb vssa vssa sky130_fd_pr__nfet_01v8 w=1.18 l=0.5 ad=0.342 as=0.342 pd=2.94 ps=2.94 ; 85 uA for the pair and 10 uA for the cascode gate, vdsat 0.15 V
xtail2 tail vcmfb vssa vssa sky130_fd_pr__nfet_01v8 w=1.18 l=0.5 ad=0.342 as=0.342 pd=2.94 ps=2.94 ; unit of the tail
xtail3 tail vcmfb vssa vssa sky130_fd_pr__nfet_01v8 w=1.18 l=0.5 ad=0.342 as=0.342 pd=2.94 ps=2.94 ; unit of the tail
xtail4 tail vcmfb vssa vssa sky130_fd_pr__nfet_01v8 w=1.18 l=0.5 ad=0.342 as=0.342 pd=2.94 ps=2.94 ; unit of the tail
xtail5 tail vcmfb vssa vssa sky130_fd_pr__nfet_01v8 w=1.18 l=0.5 ad=0.342 as=0.342 pd=2.94 ps=2.94 ; unit of the tail
xtail6 tail vcmfb vssa vssa sky130_fd_pr__nfet_01v8 w=1.18 l=0.5 ad=0.342 as=0.342 pd=2.94 ps=2.94 ; unit of the tail
xtail7 tail vcmfb vssa vssa sky130_fd_pr__nfet_01v8 w=1.18 l=0.5 ad=0.342 as=0.342 pd=2.94 ps=2.94 ; unit of the tail
xtail8 tail vcmfb vssa vssa sky130_fd_pr__nfet_01v8 w=1.18 l=0.5 ad=0.342 as=0.342 pd=2.94 ps=2.94 ; unit of the tail
xtail9 tail vcmfb vssa vssa sky130_fd_pr__nfet_01v8 w=1.18 l=0.5 ad=0.342 as=0.342 pd=2.94 ps=2.94 ; unit of the tail
xtail10 tail vcmfb vssa vssa sky130_fd_pr__nfet_01v8 w=1.18 l=0.5 ad=0.342 as=0.342 pd=2.94 ps=2.94 ; unit of the tail
xtail11 tail vcmfb vssa vssa sky130_fd_pr__nfet_01v8 w=1.18 l=0.5 ad=0.342 as=0.342 pd=2.94 ps=2.94 ; unit of the tail
xtail12 tail vcmfb vssa vssa sky130_fd_pr__nfet_01v8 w=1.18 l=0.5 ad=0.342 as=0.342 pd=2.94 ps=2.94 ; unit of the tail
xtail13 tail vcmfb vssa vssa sky130_fd_pr__nfet_01v8 w=1.18 l=0.5 ad=0.342 as=0.342 pd=2.94 ps=2.94 ; unit of the tail
xtail14 tail vcmfb vssa vssa sky130_fd_pr__nfet_01v8 w=1.18 l=0.5 ad=0.342 as=0.342 pd=2.94 ps=2.94 ; unit of the tail
xtail15 tail vcmfb vssa vssa sky130_fd_pr__nfet_01v8 w=1.18 l=0.5 ad=0.342 as=0.342 pd=2.94 ps=2.94 ; unit of the tail
xtail16 tail vcmfb vssa vssa sky130_fd_pr__nfet_01v8 w=1.18 l=0.5 ad=0.342 as=0.342 pd=2.94 ps=2.94 ; unit of the tail
xtail17 tail vcmfb vssa vssa sky130_fd_pr__nfet_01v8 w=1.18 l=0.5 ad=0.342 as=0.342 pd=2.94 ps=2.94 ; unit of the tail
xtail18 tail vcmfb vssa vssa sky130_fd_pr__nfet_01v8 w=1.18 l=0.5 ad=0.342 as=0.342 pd=2.94 ps=2.94 ; unit of the tail
xtail19 tail vcmfb vssa vssa sky130_fd_pr__nfet_01v8 w=1.18 l=0.5 ad=0.342 as=0.342 pd=2.94 ps=2.94 ; unit of the tail

* input pair
xin1 xp inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; lvt for tail headroom, weak inversion for gm/id near 16
xin2 xn inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; matched to xin1

* nmos cascodes
xcn1 outn boostp xp vssa sky130_fd_pr__nfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 ; wide for a 0.1 V vdsat, the low output swing needs it
xcn2 outp boostn xn vssa sky130_fd_pr__nfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 ; matched to xcn1

* nmos cascode gain boosters
* The pair drains sit near 0.5 V, so the boosters take a pmos input. The low-vdsat input devices
* keep each booster tail near saturation at ss_cold and 1.71 V.
xbt1 btp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=9.4 l=2 ad=2.73 as=2.73 pd=19.38 ps=19.38 ; copy of the bias load replica, 5 uA
xba1 boostp xp btp vdda sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; weak inversion, vgs 0.13 V below a w=10 l=1 device
xbb1 bmp casx btp vdda sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; matched to xba1
xbm1 bmp bmp vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror load, l=2 for about 37 dB of booster gain
xbm2 boostp bmp vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to xbm1
xbt2 btn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=9.4 l=2 ad=2.73 as=2.73 pd=19.38 ps=19.38 ; as xbt1
xba2 boostn xn btn vdda sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; as xba1
xbb2 bmn casx btn vdda sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; as xba1
xbm3 bmn bmn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xbm1
xbm4 boostn bmn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xbm1

* nmos cascode reference
* casx sits one resistor drop above the tail node, and the boosters hold both input pair drains
* on it, so they stay about 0.2 V above the pair's source at every corner and input common mode.
* The gate capacitor to the tail keeps the replica, and so casx, on the tail node while the tail
* moves in a slew. Without it a 0.5 mV, 30 ns tail follows every step.
xcg1 casn vbcn vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of the bias diode, 5 uA
xcg2 casn vbcn vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of the bias diode, 5 uA
xcgd casn casn casx vssa sky130_fd_pr__nfet_01v8 w=28.2 l=1 ad=8.178 as=8.178 pd=56.98 ps=56.98 ; cascode current density at 10 uA
xcgm tail casn tail vssa sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; inverted gate as a 1.8 pF capacitor
xcgr casx tail vssa sky130_fd_pr__res_high_po_0p35 l=20 ; 22 kOhm, 0.2 V at 10 uA

* pmos cascodes
xcp1 outn vbcp yn vdda sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; vdsat 0.17 V, pole on y far above the loop crossover
xcp2 outp vbcp yp vdda sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; matched to xcp1

* pmos loads
xld1 yn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; l=2 for ro, 42.5 uA set by the bias replica
xld2 yp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; matched to xld1

* cmfb sense
* cmr is joined to vcmfb in the level above, where a bench can break the common-mode loop
xrcm cmsense cmr vssa sky130_fd_pr__res_high_po_0p35 l=1 ; 1.1 kOhm, keeps switch kicks off the tail gate
xcsp1 outp cmsense sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcsp2 outp cmsense sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcsp3 outp cmsense sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcsn1 outn cmsense sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcsn2 outn cmsense sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcsn3 outn cmsense sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* cmfb refresh, set 1 charged in ph1 and set 2 in ph2
xcr1p1 r1pt r1pb sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcr1p2 r1pt r1pb sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcr1p3 r1pt r1pb sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcr1n1 r1nt r1nb sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcr1n2 r1nt r1nb sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcr1n3 r1nt r1nb sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcr2p1 r2pt r2pb sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcr2p2 r2pt r2pb sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcr2p3 r2pt r2pb sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcr2n1 r2nt r2nb sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcr2n2 r2nt r2nb sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcr2n3 r2nt r2nb sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* cmfb switches
xs1n vcm ph1 r1pt vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, it only moves a few fF
xs1p vcm ph1b r1pt vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice the nmos for a flat on-resistance
xs2n vbn ph1 r1pb vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as xs1n
xs2p vbn ph1b r1pb vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as xs1p
xs3n outp ph2 r1pt vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as xs1n
xs3p outp ph2b r1pt vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as xs1p
xs4n cmsense ph2 r1pb vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as xs1n
xs4p cmsense ph2b r1pb vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as xs1p
xs5n vcm ph1 r1nt vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as xs1n
xs5p vcm ph1b r1nt vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as xs1p
xs6n vbn ph1 r1nb vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as xs1n
xs6p vbn ph1b r1nb vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as xs1p
xs7n outn ph2 r1nt vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as xs1n
xs7p outn ph2b r1nt vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as xs1p
xs8n cmsense ph2 r1nb vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as xs1n
xs8p cmsense ph2b r1nb vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as xs1p
xs9n vcm ph2 r2pt vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as xs1n
xs9p vcm ph2b r2pt vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as xs1p
xs10n vbn ph2 r2pb vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as xs1n
xs10p vbn ph2b r2pb vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as xs1p
xs11n outp ph1 r2pt vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as xs1n
xs11p outp ph1b r2pt vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as xs1p
xs12n cmsense ph1 r2pb vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as xs1n
xs12p cmsense ph1b r2pb vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as xs1p
xs13n vcm ph2 r2nt vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as xs1n
xs13p vcm ph2b r2nt vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as xs1p
xs14n vbn ph2 r2nb vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as xs1n
xs14p vbn ph2b r2nb vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as xs1p
xs15n outn ph1 r2nt vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as xs1n
xs15p outn ph1b r2nt vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as xs1p
xs16n cmsense ph1 r2nb vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as xs1n
xs16p cmsense ph1b r2nb vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as xs1p

* reset in H0: a normal frame's level re-timed in ph2 and gated by ph1, a swapped frame's the other way
xlat first ph2 vssd vssd vddd vddd held sky130_fd_sc_hd__dlxtp_1
xlats firsts ph1 vssd vssd vddd vddd helds sky130_fd_sc_hd__dlxtp_1
xrstb held ph1 helds ph2 vssd vssd vddd vddd rstb sky130_fd_sc_hd__a22oi_1
xinv rstb vssd vssd vddd vddd rst sky130_fd_sc_hd__inv_2
xr1n inp rst vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt: a standard pair passes vcm with tens of kohm at ss_cold, too slow to clear h0
xr1p inp rstb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt at its 0.35 um minimum length, twice the nmos
xr2n inn rst vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xr1n
xr2p inn rstb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xr1p
xr3n outp rst vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xr1n
xr3p outp rstb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xr1p
xr4n outn rst vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xr1n
xr4p outn rstb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xr1p

* wire loads
cw1 tail vssa 5f
cw2 xp vssa 4f
cw3 xn vssa 4f
cw4 yp vssa 4f
cw5 yn vssa 4f
cw6 outp vssa 10f
cw7 outn vssa 10f
cw8 cmsense vssa 5f
cw9 vcmfb vssa 3f
cw10 casn vssa 5f
cw11 casx vssa 2f
cw12 r1pt vssa 2f
cw13 r1pb vssa 2f
cw14 r1nt vssa 2f
cw15 r1nb vssa 2f
cw16 r2pt vssa 2f
cw17 r2pb vssa 2f
cw18 r2nt vssa 2f
cw19 r2nb vssa 2f
cw20 held vssd 2f
cw29 helds vssd 2f
cw21 rstb vssd 3f
cw22 rst vssd 4f
cw23 boostp vssa 5f
cw24 boostn vssa 5f
cw25 btp vssa 3f
cw26 btn vssa 3f
cw27 bmp vssa 2f
cw28 bmn vssa 2f
.ends ota
