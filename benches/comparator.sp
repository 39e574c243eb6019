comparator thresholds from slow residue ramps

.param period=666.67n
.param half={period/2}
* 4 mV steps over +-40 mV: a trip is known to +-2 mV, which adds 1.2 mV rms in quadrature to an
* offset sigma of 6 mV to 7 mV, with half the strobes of 2 mV steps (design notes, CI time)
.param step=4m
.param strobes=20
.param span={step*strobes}
.param ramp_start={2*period}
.param ramp_stop={ramp_start+strobes*half}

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

* pixel at mid-scale, used only in the reset half period
vinpsrc vinpsrc 0 0.9
rinp vinpsrc vinp 2k
vinnsrc vinnsrc 0 0.9
rinn vinnsrc vinn 2k

* phases timed as the clock generator makes them, with clock edges at n*half (early phase falls
* 1 ns after the edge, strobe from 3 ns to 5.5 ns, late phase falls at 20.5 ns, next phase rises at 23 ns)
vph1 ph1 0 pulse(0 {vddd} {half+22n} 1n 1n {half-3.5n} {period})
vph1e ph1e 0 pulse(0 {vddd} {half+22n} 1n 1n {half-22n} {period})
vph2 ph2 0 pulse({vddd} 0 {half+19.5n} 1n 1n {half+1.5n} {period})
vstrobe strobe 0 pulse(0 {vddd} {half+3n} 1n 1n 1.5n {half})
* one reset, in the ph1 half period that starts at the first rising clock edge
vfirst first 0 pwl(0 {vddd} {period+1n} {vddd} {period+2n} 0)

* residue ramps through 1 kOhm and the share of OTA load
vhigh rhigh 0 pwl(0 {0.125-span/2} {ramp_start} {0.125-span/2} {ramp_stop} {0.125+span/2})
ehp rhpsrc vcmsrc rhigh 0 0.5
ehn rhnsrc vcmsrc rhigh 0 -0.5
rhp rhpsrc resph 1k
rhn rhnsrc resnh 1k
chp resph 0 500f
chn resnh 0 500f
vlow rlow 0 pwl(0 {-0.125-span/2} {ramp_start} {-0.125-span/2} {ramp_stop} {-0.125+span/2})
elp rlpsrc vcmsrc rlow 0 0.5
eln rlnsrc vcmsrc rlow 0 -0.5
rlp rlpsrc respl 1k
rln rlnsrc resnl 1k
clp respl 0 500f
cln resnl 0 500f

xhigh vinp vinn resph resnh vrefp vrefn vcm first 0 ph1 ph2 strobe qh qhb vdda 0 vddd 0 comparator
xlow vinp vinn respl resnl vrefn vrefp vcm first 0 ph1 ph2 strobe ql qlb vdda 0 vddd 0 comparator
* the test mode's re-timing latches start opaque in the first ph2 half period; a swapped frame's
* level left high there would run the reset timer just before H0, so both start as a normal frame leaves them
.nodeset v(xhigh.frames)=0 v(xlow.frames)=0

* two capacitor-set decision latches on each output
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
.csparam half={half}
.csparam kick_from={10*half+2n}
.csparam kick_to={10*half+20n}

.control
save qh ql mid rhigh rlow resph resnh vdda vdda#branch vddd#branch
let tstop = ramp_stop + 100n
tran 10n $&tstop
meas tran t_high when v(qh)=v(mid) rise=1 td=$&ramp_start
meas tran t_low when v(ql)=v(mid) rise=1 td=$&ramp_start
meas tran trip_high find v(rhigh) at=t_high
meas tran trip_low find v(rlow) at=t_low

* the last strobe below the trip read 0, so the trip lies half a step lower
let trip_high_mv = (trip_high - half_step)*1e3
let trip_low_mv = (trip_low - half_step)*1e3
let offset_high_mv = trip_high_mv - 125
let offset_low_mv = trip_low_mv + 125

* decision time at the trip, from the middle of the strobe edge
let strobe_high = floor((t_high - 3.5n)/half)*half + 3.5n
let strobe_low = floor((t_low - 3.5n)/half)*half + 3.5n
let decision_ns = max(t_high - strobe_high, t_low - strobe_low)*1e9

* kickback of one strobe onto the residue node, differential and common mode
let kick_diff = v(resph) - v(resnh) - v(rhigh)
let kick_cm = (v(resph) + v(resnh))/2 - 0.9
meas tran kick_diff_max max kick_diff from=$&kick_from to=$&kick_to
meas tran kick_diff_min min kick_diff from=$&kick_from to=$&kick_to
meas tran kick_cm_max max kick_cm from=$&kick_from to=$&kick_to
meas tran kick_cm_min min kick_cm from=$&kick_from to=$&kick_to
let kick_diff_mv = max(abs(kick_diff_max), abs(kick_diff_min))*1e3
let kick_cm_mv = max(abs(kick_cm_max), abs(kick_cm_min))*1e3

* both comparators on both supplies, with the strobe at twice the clock rate
let supply_power = -v(vdda)*(i(vdda) + i(vddd))
meas tran power avg supply_power from=$&ramp_start to=$&ramp_stop
let power_uw = power/2*1e6

echo "trip_high_mv = $&trip_high_mv"
echo "trip_low_mv = $&trip_low_mv"
echo "offset_high_mv = $&offset_high_mv"
echo "offset_low_mv = $&offset_low_mv"
echo "decision_ns = $&decision_ns"
echo "kick_diff_mv = $&kick_diff_mv"
echo "kick_cm_mv = $&kick_cm_mv"
echo "power_uw = $&power_uw"
.endc

.end
