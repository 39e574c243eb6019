comparator thresholds on the pixel path, at a shifted input common mode

.param vdd=1.8
.param vddd=vdd
.param vicm=0.85
.param period=666.67n
.param half={period/2}
.param step=1m
.param frames=40
.param span={step*frames}
.param ramp_start={2*period}
.param ramp_stop={ramp_start+frames*period}

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vmid mid 0 {vddd/2}
vcmsrc vcmsrc 0 0.9
rcm vcmsrc vcm 100
vrefpsrc vrefpsrc 0 1.15
rrefp vrefpsrc vrefp 100
vrefnsrc vrefnsrc 0 0.65
rrefn vrefnsrc vrefn 100

* first held high, so every ph1 resets the latch inputs and decides on the pixel
* phases timed as in the residue testbench
vph1 ph1 0 pulse(0 {vddd} {half+22n} 1n 1n {half-3.5n} {period})
vph1e ph1e 0 pulse(0 {vddd} {half+22n} 1n 1n {half-22n} {period})
vph2 ph2 0 pulse({vddd} 0 {half+19.5n} 1n 1n {half+1.5n} {period})
vstrobe strobe 0 pulse(0 {vddd} {half+3n} 1n 1n 1.5n {half})
vfirst first 0 {vddd}

* pixel ramps through 2 kOhm, one step a frame, the low one falling
vhigh phigh 0 pwl(0 {0.125-span/2} {ramp_start} {0.125-span/2} {ramp_stop} {0.125+span/2})
ehp phpsrc 0 phigh 0 0.5 
ehn phnsrc 0 phigh 0 -0.5
vhcmp vinph phpsrc {vicm}
vhcmn vinnh phnsrc {vicm}
vlow plow 0 pwl(0 {-0.125+span/2} {ramp_start} {-0.125+span/2} {ramp_stop} {-0.125-span/2})
elp plpsrc 0 plow 0 0.5
eln plnsrc 0 plow 0 -0.5
vlcmp vinpl plpsrc {vicm}
vlcmn vinnl plnsrc {vicm}
rhp vinph pixph 2k
rhn vinnh pixnh 2k
rlp vinpl pixpl 2k
rln vinnl pixnl 2k

* residue at zero through 1 kOhm and the share of OTA load
rrp vcmsrc resp 1k
rrn vcmsrc resn 1k
crp resp 0 500f
crn resn 0 500f

xhigh pixph pixnh resp resn vrefp vrefn vcm first 0 ph1 ph2 strobe qh qhb vdda 0 vddd 0 comparator
xlow pixpl pixnl resp resn vrefn vrefp vcm first 0 ph1 ph2 strobe ql qlb vdda 0 vddd 0 comparator
* the test mode's re-timing latches start opaque in the first ph2 half period; a swapped frame's
* level left high there would run the reset timer just before H0, so both start as a normal frame leaves them
.nodeset v(xhigh.frames)=0 v(xlow.frames)=0

vload vload 0 {vddd}
xlh1 qh ph1 0 0 vload vload dh1 sky130_fd_sc_hd__dlxtp_1
xlh2 qh ph2 0 0 vload vload dh2 sky130_fd_sc_hd__dlxtp_1
xll1 ql ph1 0 0 vload vload dl1 sky130_fd_sc_hd__dlxtp_1
xll2 ql ph2 0 0 vload vload dl2 sky130_fd_sc_hd__dlxtp_1
cqh qh 0 5f
cql ql 0 5f

.csparam ramp_start={ramp_start}
.csparam ramp_stop={ramp_stop}
.csparam half_step={step/2}

.control
save qh ql mid phigh plow
let tstop = ramp_stop + 100n
tran 10n $&tstop

* the residue strobes in ph2 clear qh and set ql, so only a pixel decision moves them
meas tran t_high when v(qh)=v(mid) rise=1 td=$&ramp_start
meas tran t_low when v(ql)=v(mid) fall=1 td=$&ramp_start
meas tran trip_high find v(phigh) at=t_high
meas tran trip_low find v(plow) at=t_low
let pixel_trip_high_mv = (trip_high - half_step)*1e3
let pixel_trip_low_mv = (trip_low + half_step)*1e3
let pixel_offset_high_mv = pixel_trip_high_mv - 125
let pixel_offset_low_mv = pixel_trip_low_mv + 125
echo "pixel_trip_high_mv = $&pixel_trip_high_mv"
echo "pixel_trip_low_mv = $&pixel_trip_low_mv"
echo "pixel_offset_high_mv = $&pixel_offset_high_mv"
echo "pixel_offset_low_mv = $&pixel_offset_low_mv"
.endc

.end
