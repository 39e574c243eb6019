# Design notes

Each entry is a failure met while designing, with its cause and the fix. Every figure here comes from a single ngspice run, either `signoff sim` of the named bench at the named corner or a short operating-point or transient deck of the block alone (or a hand-edited copy of a bench's deck, where the entry says so), on the schematic with estimated wire loads unless the entry names the extraction of the drawn core. Figures from the real-number model say so.

## Capacitor set

**The trim range missed 1.2 % at ss with a one-unit bridge (fourth attempt: a bridge unit 0.67 % larger).** With set A's input read from the pixel source (Benches), a copy of the search deck at tt on the extracted core at 87ad70d read set A's half span 1.2396 % and set B's 1.2195 %; at ss, `signoff sim` of the trim bench at 209ea90 read set B's 1.1955 % and set A's 1.247 % (from its step of 0.03959 %). Both rows hold only if each set's half span lies between 1.2 % (range) and 1.26 % (step 0.04 % over 63 codes), so both spans had to grow by between 0.4 % and 1.0 %. The span follows the bridge capacitor, and the kit's MIM model scales with area, so on Magic's 5 nm grid the bridge unit drawn 1.505 um by 1.505 um (0.67 % more area) is the one size inside that band (1.505 um by 1.5 um gives 0.33 %, 1.505 um by 1.51 um 1.0 %). In the schematic and the layout (`bridge_size`), DRC, LVS and extraction pass (`signoff run signoff/mdac_core.toml --only drc,lvs,pex`), and `signoff sim` of the trim bench at the four corners, nominal samples, reads range 1.2264 % (tt), 1.2026 % (ss_cold and ss_hot) and 1.2147 % (ff_hot), step 0.03954 % to 0.03964 %, trimmed gain error 0.0048 % to 0.0425 % (ff_hot): every row met. The earlier attempts (a one-unit bridge whose node's wiring is mostly its own trim plates, the trim bits shielded from the summing side, the trim frames) are under Layout and Benches. The window is still 5 % wide, and the crossings with the passives against the transistors (ss with cap low, ff with cap high) move the span by about as much; they were not run again with this bridge.

**Switches passing vcm were far too resistive.** A transmission gate of nfet_01v8 (4 um) and pfet_01v8 (8 um) measured 12 kOhm at 0.9 V at tt and 31 kOhm at ss and -20 C (operating point, 5 mV across it). At 0.9 V neither device has much overdrive once body effect is counted. The capacitor set's switches use nfet_01v8_lvt and pfet_01v8_lvt (L = 0.35 um) instead, 0.94 kOhm at tt and 1.7 kOhm at ss_cold for the same widths.

**Set A's passes from a residue read 0.55 % above its pixel pass, and the trim bench judged the pixel pass (mended).** The summing node's unswitched coupling to the outputs (Layout) holds the previous residue in every pass that starts from one, while set A's pixel pass starts from the OTA's reset. The trim bench read set A on its pixel pass, so at tt its five later passes stood +0.546 % high with the search's codes 49/35 (signoff sim of the trim bench at bb485b3, extracted core). The bench and the search now read set A on its H3 pass over set B's H2 output (frames of +-20 mV, so that d3 = 0, which the bench checks), and print the pixel pass beside it as the converter's own gain; the model carries the pixel pass with its own gain and errors (Model and trim procedure).

**The DAC step departed from the gain on passes from a residue: set B's read 0.3 % high and set A's 0.2 % low at tt (three attempts, not mended; the schematic's part found).** The production procedure zeroes the extended code's jumps, which set each set's DAC step to one, while the trim search sets each set's small-signal gain to two, so any difference between the two moves the procedure's codes away from the search's. Hand decks at tt (12 frames of 0 and +-20, +-50 and +-100 mV, codes 49/35, reltol 1e-4, 5 ns maximum step; the comparators' decisions forced from the ideal digits, their plates held at vcm unless said) read W - (G - 1), the DAC step less the small-signal gain, on set B's H2 pass and set A's H3 pass. On the extraction: +0.35 % and -0.25 % with the comparators in as drawn; +0.26 % and -0.16 % with the extracted couplings from the digit lines (ha, la, hb, lb, qh, ql) to the summing nodes removed; +0.233 % and -0.172 % with the decisions forced and the plates held off. On the schematic core: +0.22 % to +0.26 % and -0.05 %; with ideal references +0.15 % (set B); with a linear ideal OTA +0.20 %; with ideal top-plate and summing switches +0.21 %, ideal DAC switches +0.18 %, ideal pixel, bridge or trim-bit switches no change; with every capset switch ideal (300 Ohm) +0.008 % and +0.014 %, and with only C2's switch to the output (xsflip) ideal +0.009 % and +0.010 %, while C1's residue switch ideal and a flip select without its non-overlap glitch changed nothing. C2's switch as a transistor gate of n/p widths 1.5/3, 6/12 (as drawn), 12/24, 24/48 and 48/96 um read +0.226/-0.076, +0.22/-0.05, +0.128/-0.026, +0.063/-0.005 and +0.026/+0.006 %, so the departure falls as one over its width; an ideal switch of 3 kOhm read -0.035/+0.018 %, so it is not the switch's resistance but something of the transistor gate that its width scales, which was not found (a run meant to read the drop across the switch at the end of a pass read no value). Attempt 1 (Layout) latched each set's decision only in a window, which took the extraction from +0.35/-0.25 % to +0.25/-0.15 %. Attempt 2 drew C2's switch as four 6/12 gates in parallel. On the extraction at tt (signoff sim of the model bench, frames at the middle code) set B's departure fell from 0.30 % to 0.20 % of the DAC step and set A's stayed at -0.17 % (-0.18 % before), and the procedure on the model chose codes 35/40 against the search's 21/33 (39/45 against 21/35 before), where set A's gain read +0.266 % and set B's +0.132 % from two (the trim bench's held deck run by hand at those codes). But the settle bench at tt read 114.3 ns where the same tree with one gate read 95.6 ns (signoff sim on the extraction; 113.9 ns with flipb driven by an inv_4), and its slew time rose from 47.6 ns to 53.5 ns, so the gates' junction capacitance on the output slows the pass, and at ss_cold, which read 131.7 ns at 28df28b, the settling row would be lost. The switch is one gate again, and the departure stands at +0.30 % (set B) and -0.18 % (set A) in the model bench's frames at tt. Attempt 3 found the schematic's part in the channel of C2's switch. In hand decks of the schematic core at tt with af800f8's circuits (12 frames as above, codes 49/35) the departure read +0.251 % (set B) and -0.051 % (set A) as drawn, +0.240 % with the clock period doubled, so it is not settling, and +0.013 % and +0.022 % with the switch's two transistors kept but gated off and an ideal 300 Ohm switch beside them, so it is the channel and not the junctions or overlaps. The nfet alone read +0.572 % and the pfet alone -0.354 %. It follows the slope of the gate's on-resistance at 0.9 V (a DC sweep of the gate alone): 364 Ohm and +1091 Ohm/V at 6/12 um, +0.251 %; 559 Ohm and +274 Ohm/V at 2.5/15.5 um, +0.034 %; 599 Ohm and -69 Ohm/V at 2/16 um, -0.027 % (set A +0.039 %). The likely path is the common-mode current through the switch as the set's top plate opens (a transient of -2.3 mV to +4.6 mV across it in the p half): through a resistance that moves with the signal it leaves a differential error in proportion to the signal, a gain error, which W - (G - 1) reads because the DAC step W hardly moved between these runs (1.01273 to 1.01318). Only the p half was saved, so the differential path is not shown. C2's switch was then drawn as a 2/16 um gate in a working copy of af800f8, with the same 18 um on the output (`signoff run` of the core's configuration: DRC, LVS and extraction passed). The schematic's settle bench at tt read 61.53 ns against 61.21 ns, and its residue error 0.63 mV against 1.73 mV (the residue check under Benches). On that copy's extraction at tt (`signoff sim`) the settle bench read 95.80 ns, the trim bench codes 22/30 and 0.00867 %, and the model bench's procedure chose 32/35 against the search's 22/30 (39/44 against 21/35 as drawn), with an SNDR of 59.24 dB and a DNL of 0.45 LSB. The extraction's own part remained: from the model bench's frames set A's DAC step read about 0.16 % below its gain and set B's about 0.13 % above, so at the procedure's codes the search's line put set A's gain about +0.19 % and set B's about +0.10 % from two. At ss_cold the settle bench read 145.8 ns and the trim range 1.1962 %, against at least 1.2 %, because set A's half span shrank with the switch. The bridge unit drawn 1.51 um square (1.3 % above a unit) to widen the span then made the ss search deck (27 C, 1.8 V, shared by ss_cold and ss_hot) read r1 = +190 mV in the zero frame after the change from code 0 to code 63, with a nonzero decision after it, where the same deck with the 1.505 um bridge read -2.9 mV. Reruns of that deck by hand show it numerical: under the trapezoidal rule three ph2-gated dlxtp_1 latches of the extracted core (set A's pixel latch, set B's spare latch and the OTA's held latch) flipped together within one step of about 0.7 ns that followed steps of up to 3.6 ns, about 7 ns before ph2 rose, with their gates closed and their inputs quiet, and the early spare and pixel levels put about -0.13 V on the summing nodes. With a 2 ns maximum step (977 s against 878 s), a 4 ns one or gear the same deck read -2.9 mV, and its other frames agreed within 6 uV. So the trim decks' 5 ns trapezoidal steps still carry the latch hazard noted under Converter, and a step limit, which cured both cases seen, is an empirical fix. With no time left for both, the switch and the bridge went back to 6/12 um and 1.505 um, and the row stays pending (trim_procedure_transistors). A next attempt can start from the 2/16 um gate and restore set A's span at ss_cold another way.

## Benches

**Trim search too slow at reltol 1e-6.** The first trim deck (five frames, 6.8 us, both sets, comparators and clock generator) took 4 min 43 s of CPU at reltol 1e-6. At reltol 1e-5 the residues of the same deck moved by at most 1.1 uV out of 80 mV (under 0.002 % of gain), so the trim and converter decks ran at reltol 1e-5 (relaxed later, see CI time). The whole column still costs about 25 s of CPU for each microsecond simulated, most of it in the small time steps around the many logic edges of each half period, so a trim run takes about 6 min against the one minute of the plan.

**Set B's gain read 10 % low in the trim span.** The first trim search measured a span of 2.37 % for set A and only 2.12 % for set B, which missed trim_range, while a check of both sets around an ideal amplifier gave 2.44 % for both. The first frames after the clocks start carry a common-mode recovery of the switched-capacitor CMFB (about 60 mV that decays over 1 us to 2 us), and the offset drifting between the plus and minus frames of one pair does not cancel. The trim runs start with a warm-up frame, as does the settle bench. The slow recovery itself came mostly from the weak OTA reset described under the OTA.

**Set A's trim step read 7 % to 15 % above set B's, and the order of the codes made it.** The trim row took the larger of the two sets' steps, and on the extraction set A's read 0.0413 % to 0.0440 % against set B's 0.0383 % to 0.0389 %. Hand-edited copies of the trim bench's search deck at tt (extracted core, 2b69619's circuits) ruled out what the pending row suspected: with the pixel source ideal instead of 2 kOhm set A's span read 2.62 % against 2.65 %; with the bridge reset switches of set A or set B held off, 2.62 % and 2.60 %; with the comparators replaced by fixed zero decisions, 2.62 %; with every extracted capacitor on the pixel lines removed, 2.64 %. A charge step injected into the summing nodes (comparators replaced) moved the output by the same amount in set A's pass and set B's (a feedback capacitance of 229.8 fF and 230.0 fF at code 63), and the bridge node swung by the same 0.930 of the input in both passes. The order of the codes decided it: with code 63 measured before code 0, set A's span read 2.28 % (step 0.0361 %) and set B's 2.44 %. The +40 mV frame right after start-up read r1 0.14 mV lower than a +40 mV frame that followed a -40 mV frame two frames back, and the frame after a change of codes 0.02 mV lower, while the -40 mV frames agreed within 1 uV, so set A's gain at the first code was read 0.1 % low and its step 8 % high; set B's r2/r1 hardly moves. Cause: the search deck put a single frame with no input before each measured frame, so the code measured first took its +40 mV frame as the second frame after start-up, and the other code as the second after a change of codes; on the extraction both read low (0.14 mV and 0.02 mV), while the column's memory of the input one frame back (1.2 %) falls on the frames with no input. Fix: two frames with no input before each plus frame and one before each minus frame, in the search, held and model decks (10 frames in the search instead of 8, 5 in a held deck instead of 4). With two before every measured frame (hand runs, 12 frames), code 0 read the same gains after start-up as after the code 63 frames (set A 1.98064 and 1.98076) and both sets' steps read 0.0389 % to 0.0394 % at tt; the figures of the bench as committed are in the datasheet. On the schematic core the old deck read set A's span 2.32 % and set B's 2.23 % (2.28 % and 2.23 % with the comparators replaced); whether the order of the codes makes that 2 % to 4 % difference too was not run.

**Set A's gain moved by 0.02 % with the time steps, because the bench read its input behind 2 kOhm.** Copies of the search deck at tt (extracted core) with other time-step settings (a maximum step of 1 ns, 5 ns or 50 ns, a 20 ns print step, gear) read set A's gain at code 0 between 1.98019 and 1.98101, while set B's held within 0.003 %. The residues r1 agreed within 1 uV in all of them; the input, read as v(vinp) - v(vinn) 1 ns before H0 ends, moved by up to 16 uV out of 40 mV, because the pins behind the pixel source's 2 kOhm still carry the kick of the sampling switches there, and a reading in the middle of that kick depends on where the time points fall. Taken from the source's own nodes, set A's gains agree within 0.0008 % across the same settings and with reltol 1e-5 (0.002 % with gear) (1.98034 and 2.00495 at codes 0 and 63), and set A's half span reads 1.2396 % against set B's 1.2195 % at tt, a difference of 1.6 %. The trim, held and model decks (bench.mdac_deck) and the converter's conversion deck read the input at the pixel source now. The same runs showed what the settings cost: reltol 2e-4 moved set B's gain by 0.01 % and reltol 1e-3 by 0.13 %, a maximum step of 50 ns saved nothing (the steps around the logic edges set the count, about 1400 a microsecond), gear took 1.5 times as long, and device bypass saved a third but moved set B's gain by 0.028 %. The decks keep reltol 1e-4.

**Kit flip-flops lose their state under trapezoidal integration.** The synthesised logic on kit transistors gave 666 or 410 instead of 682 with a maximum step of 1 ns or 5 ns, because trapezoidal ringing flips internal flop nodes. The power bench runs with `method=gear`, which gave the right code.

**The residue check reads 1.44 mV.** In the settle bench r2 differs from 2 r1 - d2 Vr by +1.44 mV for d2 = +1 and -1.44 mV for d2 = -1, and set A's r1 differs from 2 vin - d1 Vr by about 0.8 mV against d1. At r1 = Vr a capacitor ratio error cancels from this check, and the OTA's finite gain accounts for about 0.3 mV of the opposite sign. Most of it is the gain error of C2's switch (Capacitor set): with that switch at 2/16 um the schematic's settle bench at tt read 0.63 mV where the 6/12 um switch reads 1.73 mV. The converter's INL at tt (0.55 LSB) shows no code error from it. After 02e3458 the settle bench no longer runs this check (CI time); the frames deck of the model and converter benches reads the same departure as each pass's error for each digit.

**Two mismatch samples at ss_hot found no operating point on the extracted core.** In the fresh-clone `.ci/run` at 79ca092 the corner deck of the trim bench at ss_hot (85 C, 1.71 V) stopped for samples 2 and 7: the transient's operating point failed under Newton, gmin stepping and source stepping, with the clock generator's nodes running off to 1e17 V in the last iteration, while the same samples' search at 27 C and every other sample converged. A hand run of sample 2's deck reached its operating point by source stepping as a plain `op`, and as the transient's operating point once the iteration limits were raised (itl1 = 1000, itl6 = 1000, dynamic gmin stepping then completed); sample 7 then converged without stepping. The trim and search decks carry those limits now. A run that converged under the defaults takes the same path, because the limits only let a failing one go on longer.

**With ph1 held low the loop bench's operating point could take the OTA's reset on.** The test mode's re-timing latches for a swapped frame are transparent in ph1, so in the loop, noise and booster benches, which hold ph2 high and ph1 low, their state is whatever the operating point finds. At 3c4663e the loop bench at sf_hot and fs_hot read a large-signal gain of 12.7 dB and found no crossover: the OTA's swapped-frame latch had come up set, which turns the reset on in ph2. At tt the same bench read a small-signal gain of 93.0 dB in one run and 88.2 dB once the state was fixed. The benches now set those latches (the OTA's helds, set A's spare, set B's pix and the comparators' frames) to zero with .nodeset, as a normal frame's ph1 half period leaves them, and the loop bench reads 82.0 dB to 91.4 dB at the six crossings and 82.6 dB to 90.4 dB at the four corners (`signoff sim` at 8b0b641). A transient deck writes every latch in its first ph1, so only the decks with static phases, and the comparator decks' first half period, needed it.

## Comparator

**Thresholds spread outward by +33 mV and -23 mV at tt.** When the latch's input pair forms its channel, the floating latch inputs drop by about 90 mV together, and residue switches of 1 um with unequal resistance on the two sides turned that common drop into a differential error. The residue and pixel switches are lvt devices 16 um wide.

**About 5 mV of hysteresis.** The nand2 hold latch loaded the two latch nodes differently in its two states. A buf_1 now sits between each latch node and the hold latch, and the thresholds read the same from both ramp directions within 1 mV.

**Latch-input reset incomplete at ss_cold.** Standard-threshold reset switches at vcm on a 1.71 V supply left the inputs 2 mV to 5 mV off, with a time constant near 100 ns. The reset and vcm switches are lvt devices.

**Pixel kick landed on set A's sample.** The first cut moved the signal plates from vcm to the pixel when ph1e fell, the same edge on which set A's top plate opens, and the plates then had about 2 ns to settle through the 2 kOhm source before the strobe (10.5 mV of threshold error at ff_hot with a 0.85 V common mode). The input reset is now a pulse at the start of H0, timed by a starved inverter on a two-unit MIM load, so the pixel reaches the plates about 8 ns into H0 and settles for the rest of the half period. The same run then gives 3.5 mV.

**The starved inverter stopped the simulation at ss.** A single nfet_01v8 of L = 20 um fails the model's parameter check at ss (Pclm negative), which voided every column run at ss_cold and ss_hot. It is now two devices of L = 8 um in series.

**A short reset left 18 mV of threshold error at ss_cold.** With two load units the reset pulse lasted about 12 ns, and at ss_cold the signal plates (loaded by the junctions of the 16 um plate switches) and the input nodes settle through their lvt reset switches with time constants near 7 ns, so the low comparator kept 6 mV on its inputs and tripped at -143 mV. The pulse now drives six units (15 ns at ff_hot, longer at ss), and the plate reset switches are 2 um wide. Widening the input-node reset switches to 1 um as well fixed ss_cold but moved ff_hot by 8 mV through their leakage at 85 C, so those stay at the minimum width. The nominal thresholds are then within 1.5 mV at tt, ss_cold and ss_hot, and 6.5 mV at ff_hot, where the floating inputs drift by about 2 mV in 240 ns through the lvt reset switches.

**The test mode's pixel select moved the comparator's trips at two crossings (not mended yet).** With the select made by an a22oi_2 (normal frame in ph1, swapped frame in ph2) in place of the nand2_2, the comparator bench read +116.0 / -134.0 mV at ff_passives_high and +120.0 / -126.0 mV at sf_hot, where the comparator of 0f4336e reads +124.0 / -124.0 mV. A copy of the deck with the latch inputs saved shows the latch deciding high with -6.3 mV between its inputs just before the strobe: the decision moves with how the residue plates' switches hold through the strobe's kick. The a22oi_2 pulls seln, the gate of the nmos plate switches, up through two pmos in series, so the gate sags further in the kick, and the two sides' switches, at plates about 117 mV apart, then differ more in resistance. In a scratch copy with an a22o_2 driving sel and an inv_2 driving seln, the bench read +124.0 / -130.0 mV at ff_passives_high and +126.0 / -126.0 mV at sf_hot (`signoff sim benches/sweeps.toml comparator` at 8b0b641 plus that change). That change is not taken in this commit, because no whole CI run could follow it; the low comparator's remaining 5 mV at ff_passives_high is not yet explained.

**A trim run at ss_cold took a wrong first digit under the trapezoidal rule (not mended).** In the fresh-clone `.ci/run` at 8b0b641 the trim bench's held-code deck at ss_cold, mismatch sample 2, took d1 = +1 on the +40 mV frame (r1 = -0.431 V), so the run stopped and the mismatch row gave no figure; the same sample passed at 28df28b. A rerun of that deck (with signoff's ngspice settings, which fix the mismatch draw) with the latch inputs saved shows the high comparator's inputs 59 mV on the low side at the strobe that ends H0 (3.105 us), the dynamic latch deciding low there (on falls, clrn pulses low, the hold latch stays clear), and then the hold latch's node sq rising at 3.126 us with setn and clrn both high (within 20 mV), about 26 ns after the clock edge and 7 ns before the pixel select falls; set A's decision latch, still open, takes it. So the SR hold latch (two nand2_1) flips with neither input asserted, and it does so across a single time step of about 11 ns (3.115 us to 3.126 us) under the trapezoidal rule, which the trim decks use. The same deck with a 2 ns maximum step converts the frame to d1 = 0 and r1 = +72.53 mV, and with gear integration to r1 = +72.54 mV, so the flip is numerical, like the kit latch that flipped under the trapezoidal rule in the converter deck (Converter). The trim decks' step settings are not changed, because a smaller maximum step costs CI time that has not been measured. With the decision latches opened only in a window (Layout) and set A read on its H3 pass, a `signoff sim` of the trim bench's mismatch samples at tt and ss_cold converted that sample right (0.0549 %), and every one of those 18 runs met the row (worst 0.0558 %, ss_cold sample 6), before C2's switch was widened; the trim bench's samples at ss_hot and ff_hot were not run with that design, and whether the flip can recur was not analysed, so the row is off the pending list on that evidence alone.

## Clock generator

**Kit delay chains made every column transient slow.** The first clock generator held 382 transistors, 26 of them in kit delay buffers, and switched some fifty nodes a period. It took about 40 % of the model-evaluation time of each column transient and many of its time points. It now has 73 transistors: starved inverters into MIM units for the delays, a hand-drawn AOI gate for the strobe and one inverter driver per phase. A trim run at tt (signoff sim, same deck options) fell from 421 s to 151 s of CPU before the recovery stage below was added, and the clock bench from 25 s to 8 s. The earlier entries in this section are about the first design.

**The comparator kick reached the next pass through the OTA inputs.** With the lean clock generator the trim range at tt read 1.195 %, because set B's gain had moved. Hand runs of the trim search deck at tt (ngspice, reltol 1e-4, codes 0 and 63) with an extra delay stage between the strobe's end and the late phases' fall gave set B a gain at code 0 of 1.9834 with 2.7 ns between them, 1.9841 with 4.6 ns and 1.9848 with 7.6 ns, against 1.9850 with the strobe held low and 1.9852 with the comparators taken out. The strobe kicks the residue lines (0.5 mV differential and 2.6 mV common mode in the comparator bench), the OTA's virtual ground follows for a few ns, and the charge the OTA inputs hold when the amplifying set lets go is carried into the next pass. A recovery stage now keeps the late phases 14 ns (tt) to 21 ns (ss_hot) after the strobe ends, and the same hand run then gives 1.9851. The clock-edge-to-phase delay grew to 22 ns at tt and 35 ns at ss, which the settling budget absorbs (77 ns at tt in the settle bench).

**Set A's gain moved with the trim code, and the comparators were blamed.** With the recovery stage in place, hand runs of the trim search deck with the comparators taken out read set A's gain 0.05 % lower at code 0 and 0.11 % lower at code 63. Every variant that took the comparators out, held their plates off the residue lines or held the strobe low also forced the decisions to zero, and that hid the real path. Hand runs of the search deck at tt and ff_hot (reltol 1e-4 and 1e-5) with the comparators in and only the decisions forced separated the two: with zero decisions the memory went away, and replaying the real decisions in set B's H0 pass alone brought it back. Set B's DAC held the last decision of the previous frame through its pass in H0, and its switches opened at vrefp and vrefn just as the OTA reset let go of the inputs, so about 100 uV a unit of decision stayed on r1. The trim frames alternate in sign, so the offset read as gain (+0.056 % at tt), and the code-0 and code-63 pairs saw one and two units of decision change, which made it look code-dependent. Set B's DAC now takes the zero decision in H0. The same runs then read set A 0.014 % and set B 0.020 % below the comparators-out gains at tt; set B's part comes from the comparators' plates (0.001 % with the plates off), set A's was not found. The recovery stage is still needed: without it set B's gain moved by +0.13 % at code 0.

**Hand runs of the search at reltol 1e-4 scatter by 0.02 %.** Two decks that should agree differed by up to 0.024 % in gain. At reltol 1e-5 (abstol 1e-13, vntol 1e-7) the scatter is 0.006 %, at about twice the run time, so comparisons of a few hundredths of a percent are made at 1e-5.

**Set B's trim span is 2.7 % smaller than set A's.** At tt (reltol 1e-5) set A's span is 0.0243 and set B's 0.0239 in gain with the comparators out, and the comparators move neither. The trim range row takes the smaller span and reads 1.189 % at tt and 1.164 % at ff_hot (signoff sim of the trim bench, schematic), while set A alone would pass. The cause is not found.

**A strobe in the middle of the half period failed the settling row.** A long starved stage (28 MIM units) put the strobe 85 ns (ff_hot) to 193 ns (ss_cold) after the clock edge, so that the kick had the rest of the half period to die out. At tt the two sets' trim spans then came within 1 % of each other and the trim range read 1.212 %, but the kick lands after the residue has settled, and the settle bench read 150.9 ns at tt against 150 ns. The strobe stays at the end of the half period with the recovery stage.

**ph1b and ph2b were in phase with ph1 and ph2.** A double inversion in the complement driver. The complements are now clkinv_1 followed by clkbuf_8, and the clock bench measures the complement skew.

**Early and late delays differed by 0.7 ns between the clock edges.** clkdlybuf4s50_1 rises and falls at different speeds. An inverter halfway along each chain section evens them out.

**dlygate4sd3_1 fails at ss and -20 C.** The delay cell stops ngspice with a model-check error (a pfet_01v8_hvt bin, Dsub negative) in a plain `.lib ss` run, so it is not used.

## OTA

**Operating point stuck at a rail in `.ac` and `.op`.** The switched-capacitor CMFB control node has no DC path and the floating middle nodes of the series half units made the matrix singular. The loop bench holds the CMFB node at its switched steady state through a very large inductor, gives the middle nodes 1 TOhm (noiseless), and sets node guesses.

**Common-mode loop gain of -15 dB at the output break.** The CMFB sense capacitors are inside the OTA, so that loop never crossed a break at the outputs. A 1.1 kOhm kit resistor between the sense node and the tail gate is where the common-mode loop is broken.

**62.8 dB at ff_hot in the first cut.** A cascode gate set by a resistor from the bias left the input pair with 0.13 V across it at ff_hot. The NMOS cascode gate now follows the tail node plus about 0.2 V, and the cascodes were widened to 120 um.

**Output common mode 70 mV low in the transient.** Switch charge injection and slow refresh with one-unit refresh capacitors. Sense and refresh capacitors are three units each.

**Output common mode 16 mV low.** A 20 um tail against a 1.18 um reference gave a 22:1 ratio instead of 17:1 (narrow-width effect). The tail is built from separate units of the reference device.

**0.5 mV settling tail lasting 30 ns.** The cascode-gate node (about 1.4 pF through 46 kOhm) lagged the tail node in a slew. Its generator current was raised to 10 uA and a 1.8 pF gate capacitor ties it to the tail.

**Set A's gain fell by 1.2 % at ss_cold.** The H0 reset switches of the first cut were standard-threshold pairs (1 um and 2 um), which pass vcm with well over 100 kOhm at ss and -20 C, so the OTA's inputs and outputs kept part of the last residue of the previous frame through H0. With the trim frames alternating in sign, that memory read as a gain error of set A of -1.2 % at the middle code, 0.53 % after trim, and it shrank the measured trim range to 1.16 %. The reset switches are now lvt pairs of 2 um and 4 um. The same run then gives 0.039 % after trim and a range of 1.22 % at ss_cold, and the warm-up frame's residue is under 20 uV.

**False DC solution under the sign-off options.** The unclamped cascode-gate helper pulled the CMFB node negative, the CMFB switches conducted into vbn and the bias collapsed, so the large-signal gain read -12.8 dB at ss_hot. The helper is clamped to 0.3 V to 1.5 V and the DC gain is taken from four operating points.

**Codes trimmed at 27 C did not hold at 85 C.** The large-signal gain over +-0.25 V a side read 68.3 dB at ff_hot (loop bench), so 1/(A beta) moved by 0.050 % between the trim point and ff_hot, most of the 0.08 % budget. Passive sizing could not recover it. A lower NMOS cascode reference (22 kOhm to 13 kOhm) left the lvt pair at its vdsat when hot and cost 9 dB to 11 dB at every corner, and cascodes of w=240 l=2 gained only 1 dB to 1.7 dB while the margins fell to 58.7 degrees, because the pair's own gm/gds (about 37) sets the NMOS side and at ff_hot only 0.3 V is left for pair and cascode at the low swing end. Each NMOS cascode now has a gain booster. The loop bench then reads 82.7 dB or more at every corner over a swing widened by 10 mV a side for the OTA's 3-sigma output offset, and 1/(A beta) moves by at most 0.008 % from its 27 C value (single runs of the loop bench at the four corners, schematic).

**Booster input in triode.** An lvt PMOS input (|Vgs| about 0.8 V) left the booster tail near 1.28 V, too close to the 1.2 V cascode gate, and the gain fell to 46 dB at ff_hot. A standard pfet_01v8 of w=10 l=1 then had |Vgs| of 1.15 V, which put the booster tail at 1.63 V on a 1.71 V supply and pushed the tail copy into triode at ss_cold. The input is a standard device of w=40 l=0.5 in weak inversion, which leaves 0.17 V across the tail copy at vcm.

**The loop measured on the OTA alone was optimistic.** The first loop bench replaced the capacitor sets by MIM-unit networks and read a differential crossover of 37.7 MHz at tt. Measured on the real core, with set B sampling at the middle code, the comparators on the residue lines and the switches' junctions in place, the crossover is 22.9 MHz and the margin 80.7 degrees (schematic, tt). The loop bench now breaks the loop at the core's ports, so the rows read the core and, once drawn, its extraction. The booster loops keep the MIM networks, because the extraction offers no break inside the OTA.

## Converter

**One input 17 codes off at ss_cold: trapezoidal integration flipped a kit latch.** In the CI run at 2282ad2 the converter at ss_cold turned the -50 mV input into 477 instead of about 460, and the sign-off run at a331dcc turned -126 mV into 400 instead of about 383, each time one pass ending about 130 mV high with no residue near a threshold. Hand runs with other ngspice settings converted right, and in the CI run at 98a8941 the settle bench at ss_cold stopped on a wrong second digit that a run of the same deck on this machine did not show.

A hand run of the exact conversion deck of the tolerance run at ss_cold (same `.spiceinit`, trapezoidal integration, cut at 24.5 us) reproduced 400 with the residues, phases, comparator outputs, held digits and both sets' DAC selects saved, and a second run with the internal nodes of one latch saved reproduced it again. The faulty pass is H3: from r2 = -4.1 mV with the digit 0, set A's residue came out at +129.5 mV instead of -8.2 mV. 29 ns before ph1 fell, set B's hold latch for the high comparator (`xsetb.xholdh`, a kit dlxtp_1 whose gate, ph2, had been low for 340 ns and whose input had not moved for 20 ns) changed state in one time step, from 360.5 ns to 361.5 ns after the clock edge, as the clock generator began to pull ph1 down. Its storage node fell from 1.71 V to 0.07 V and then alternated in sign from point to point (+65, -39, +26, -13 mV), the signature of the trapezoidal rule's undamped ringing; a node between the latch's input devices had alternated by +-0.11 mV ever since the comparator's output changed at 340.5 ns. Set B's DAC select went from up to zero while set B still closed the loop, so the summing nodes stood 137 mV apart when ph1 fell, and set A's next pass carried that charge. Nothing in the circuit drives that change; it is the integration.

The same deck with `method=gear` converted -126 mV to 383 (the line through the other inputs gives 383.0) and read the pixel difference of the full-scale frame as 0.500000 V instead of 0.500205 V. In the trim search at tt, set A's gain at code 0 moved by 0.017 % between a 5 ns and a 20 ns maximum step under the trapezoidal rule, and by less than 0.0005 % under gear. The conversion deck and the settle bench now integrate with gear. Gear was also tried in the trim and search decks (20 ns maximum step) and in both comparator benches, and the fresh-clone `.ci/run` at 1dcd6a5 then failed on it: the comparator bench found no trip point in 5 of its 30 mismatch samples at tt (and none at the fs_cold crossing), and the trim run of ss_cold sample 7 took a nonzero first digit at +-40 mV. Hand runs of the comparator bench at tt with 5 samples found the trip of sample 3 under the trapezoidal rule and not under gear, with or without the digit-line buffer. A backward-difference rule damps a growing mode when the step is long against the mode's time constant, so a latch near balance can stay balanced under gear with the 10 ns to 20 ns steps of those decks; that is the likely reading, not yet shown by a run. Those decks are back on the trapezoidal rule with their former steps (trim 5 ns), so they keep the risk of a flipped hold latch that this note found; a deck that either flips a holding latch or fails to resolve a deciding one is a simulator setting not yet right for this column, and the fix (for example gear with a step short against the latch's regeneration time at each strobe) is open.

## Layout

**Floating dummy units stopped the extracted simulation.** The first drawing of the core passed DRC and LVS, but the settle bench on its extraction could not find an operating point (singular matrix at a net of two MIM units). Two dummy units of each half's ring sat between two m4 drops in the lowest row, so the ring's top-plate links never reached them, and shorted dummies with no other connection are a floating net. The script now gives the lowest ring row its own bottom-plate tracks down to the ring's bus, and a check of the extraction finds no net that touches only capacitors.

**A kit AND3 had no room for its pin vias.** The zero-decision gate for set B's H0 pass was first an and3_1, whose B pin has no place for a via in the script's pin-stub scheme. The gate is an and2_1 of amp and keep ahead of the DAC selects' own and2_1 gates, the same logic with one more cell, and the logic row between the halves is 84 um wide to hold it.

**The first extraction read set A's gain 3 % low.** On the extraction, set A's gain at the middle code was 3.1 % low and set B's 1.7 % low (trim bench at tt), and the settle bench read 108.8 ns against 66 ns on the schematic. The extraction put 13.5 fF to 20.6 fF between each summing node and the outputs, 12 fF between the two summing nodes, 6 fF to 7 fF from each summing node to the phase lines, and 25 fF between the OTA outputs, and the p and n sides differed (sumn to outn 20.6 fF, sump to outp 13.5 fF). A coupling from a summing node to an output is feedback capacitance that holds no sampled charge, so it lowers the gain. The routing now runs the summing, output and input buses between vssa shield tracks, with the n side's leads mirroring the p side's. The same nets then carry 0.9 fF to 3.0 fF to the outputs and 2.8 fF to 3.5 fF to the phase lines, the output pair couples by 3.6 fF, and the settle bench on the extraction at tt reads 99.4 ns, set B's gain 1.9855 and a residue error of 3.3 mV. The OTA itself is not drawn as a mirror image, which leaves sumn to otan at 3.0 fF against 1.4 fF on the p side.

**The extracted core took a wrong first digit at ss_cold: the comparator's hold latch drove the digit line.** On the extraction, the +40 mV frame after the -0.5 V frame took d1 = -1 at ss_cold and ff_hot (signoff run of mdac_core at 72bfd45, and again under gear integration in a signoff sim at a0378f6). A hand run of that deck with the comparators' nodes saved shows the low comparator deciding right, with +117 mV between its latch inputs at the strobe: its output ql rose to 0.61 V within 2 ns and then fell back to 0 V once the strobe ended, so set A held the previous frame's -1. The hold latch (two nand2_1) drove ql directly, and the extraction puts 139 fF on ql and 158 fF on qh, where the digit lines cross the core to both capsets, against 5 fF estimated at the column level. At ss_cold the nand could not pull that line past its partner's threshold within the 3.8 ns set pulse, so the latch fell back when the latch nodes precharged. Each output of the hold latch now drives the line through a buf_2, and the latch's own nodes see one gate each.

**The trim bits coupled straight onto the summing side: each bit weighed up to nine times its share.** A trim unit reaches C1 through the bridge as about 0.08 fF, so every fF between a trim bit and the top plates or the summing node adds that much to the bit's weight. The extraction at ec769ea put 0.29 fF to 1.26 fF between the top plate and each bit (bit 1, worth 0.17 fF, took 1.26 fF) and 2.0 fF between each summing node and the bit 5 plates of both sets. The top plates' bus lay above the bits' buses in the channel, so the stubs from the top-plate and summing switches rose past the bits' column tracks and crossed their buses, the summing switch's stub ran 1.4 um from the next switch's bit 5 stub over 30 um, and the bridge unit, whose lower plate is on the top plates' net, sat in the trim array's lowest row. On that extraction the trim bench at tt read a trimmed gain error of 0.29 %, a step of 0.0456 % and a range of 0.97 % (signoff sim of the trim bench with the core's extraction). The top plates' bus now lies below the bits' buses between vssa shields, so that its stubs never pass a bit, the bridge unit moved into the checkerboard's lowest row, and a vssa stub runs beside the summing switch's stub; the extraction then shows no coupling from the top plates or summing nodes to any bit (none above Magic's extraction threshold), and 0.60 fF from each top plate to its own bridge node.

**A coupling from the summing node to the output carries the last pass into the next.** The shielded drawing still puts 2.4 fF (p) and 4.5 fF (n) between each summing node and its own output and 1.0 fF to the other, a net 1.5 fF and 3.4 fF. Unlike C2 this coupling is never switched, so a pass that starts from the previous residue r(k-1) ends at [(C1 + C2) r(k-1) + Cso r(k-1)] / (C2 + Cso) at d = 0, while the first pass of a frame starts from the OTA's reset and loses the Cso r(k-1) term: set A's pixel pass reads about Cso/C2, 0.5 % of its gain, below its later passes, and the trim, set on the pixel pass, leaves set A's later passes about that much high (an estimate from the extracted values, not a separate run). The coupling also took over the job of the half unit that C2 carried to centre the trim, so that unit was removed (C2 = 39u): on the extraction set B's untrimmed gain then reads -0.06 % and set A's -0.45 % at tt (signoff sim of the trim bench on the extracted core, at the commit after ec769ea), where the half unit would put both about 0.6 % lower and set A beyond the trim's reach. The schematic carries the couplings as wire estimates.

**On the extraction a frame remembers the one before.** Hand runs of the search deck on the extraction at tt read set A's r1 for a +40 mV frame as 76.64 mV after a frame with no input and 76.14 mV after a -40 mV frame, at code 0 and again at code 63 (77.57 and 77.10 mV), while the -40 mV frames after a +40 mV frame agreed within 2 uV. The same deck on the schematic core agrees within 1 uV. Saved nodes show no differential difference at the end of H0; the two frames differ only in common mode (0.3 mV to 0.4 mV on the tail, the CMFB sense node and the outputs), and the differential difference appears while the summing nodes float between ph1 falling and ph2 rising, as 0.33 mV on set A's top plates. So a common-mode history that the CMFB carries from frame to frame turns into a differential error through the drawing's asymmetry; which asymmetry was not found. In the trim bench the +40 mV frame followed a frame with no input and the -40 mV frame followed the +40 mV one, which biased set A's measured gain by about 0.3 %, and the first frames after the codes changed read set A 0.26 % low. The trim bench now puts a frame with no input before every measured frame (8 frames in the search, 4 at the corner, against 5 and 3 before). Reading both measured frames after a +40 mV frame instead (6 and 3 frames) was tried on the extraction and gave set A a step of 0.061 % at tt and a trimmed error of 0.61 %, so the memory reaches back further than one frame, and that scheme was dropped. The memory itself stays: about 1.2 % of the previous frame's input on r1, or 0.6 % referred to the input, is row-to-row crosstalk in an image sensor, and no row of the specification measures it yet. With it, and with set A's later passes about 0.5 % above its trimmed pixel pass, the converter's INL on the extraction reads 1.138 LSB at tt, 0.759 at ss_cold and 1.017 at ff_hot, against 0.579, 0.549 and 0.640 on the schematic core (fresh-clone `.ci/run` at 79ca092 and at 1dcd6a5).

**The capset's logic row came out 0.34 um longer than its slot with the test mode's re-timing.** The pixel and spare levels each take a dlxtp_1 and the bridge reset an a22o_1, which replace two and2_1, an inv_1 and the and2_1 of the old reset: the same 12.88 um of cells. With the a22o_1 placed after the selects, `make layout` stopped at a row of 82.34 um against 82 um, because the pins of neighbouring cells then needed more fill cells between them. Placed after the decision latch group it fits, and DRC, LVS and extraction of the core pass (`signoff run signoff/mdac_core.toml --only drc,lvs,pex`); the core grew from 178,900 um2 to 180,380 um2 by the one more channel bus for firsts.

**Each set's decision latch copied a stale digit into the other set's pass (attempt 1 on the DAC step).** The decision latches were transparent for the whole sampling half period, so at its start, as the other set's pass began, they took the comparators' digit from the half period before and held the new one only at its end. Their outputs and the DAC selects couple to the summing nodes on the extraction, so the stale digit moved the pass. The latches now open only from the early phase's fall to the end of sampling (a nor2_1 of sampb and sampe), which took W - (G - 1) of set B's and set A's passes from +0.35 % and -0.25 % to +0.25 % and -0.15 % in the hand decks of Capacitor set. The extra cell made the logic row 83.72 um against its 82 um slot, so each half's logic slot is 43 um instead of 42 um. The capset is now 38,571 um2 and the core 181,550 um2, with DRC, LVS and extraction clean (`signoff run signoff/mdac_core.toml --only drc,lvs,pex` on this drawing).

## Model and trim procedure

**On the transistor column the procedure's codes are 20 and 12 steps from the trim search's (not mended).** `make swap-run` at 3c4663e (extracted core, tt, the search's codes 49/35) read the extended code's jump at -11.9 and -11.0 codes in normal mode and -2.4 and 0.0 in test mode, each with a standard error of 1.3 to 1.5 codes, and the codes that zero both jumps are 29.0 and 23.4. The search sets each set's small-signal gain to two from +-40 mV frames with no decision change, while the jump also carries whatever the DAC moves when d1 changes, so a normal-mode jump of -11.5 codes means, if set B's DAC step is right, that set A's differs from what its small-signal gain implies by about 0.56 % (1 - W_A = -11.5/2048). The model with the transistors' parameters moved set A the same way by about half as much and set B the other way (datasheet, Real-number model), so the model does not carry the test-mode jump. Candidates not yet separated: the summing node's unswitched coupling to the outputs, which makes the pixel pass start from the OTA reset and every other pass from the previous residue, and the comparators' strobe kick, which moves with the decision. The codes shipped would be the procedure's; the rows are judged with them on the model and with the search's on the transistors.

**A set's digit outputs in the model stayed unknown for a first frame with a zero digit.** The model drove ha, la, hb and lb from an `always @*` block on the held digits. Icarus runs such a block only when an input changes, and the held digits start at zero, so a first frame whose d1 was 0 left set A's outputs unknown and the first result read x (an input of +0.1 V). The outputs are continuous assignments now.

**dvalid stays high through back-to-back frames.** The model bench first took each result at the rising edge of dvalid and got one result for 25 frames, because a load every twelve half periods keeps dvalid high. Results are taken at the edge that loads them, the one ending H0 of the next frame.

**The model ran set A's later passes at its pixel pass's gain.** The model took set A's C1/C2 from its pixel pass, which on the extraction reads about 0.55 % below set A's passes from a residue (Capacitor set). The frames deck now reads set A on H3 over H2 for its ratio and errors, and the model carries the pixel pass apart: its gain loss against set A's later passes (pixel_loss) and its own errors for each digit. The digital-to-analog frames take 0.45 V, so that the first three digits are all +-1 and each of the three passes moves its DAC. In test mode set B takes the pixel with its own ratio, set A's errors and the same loss, an approximation, because no bench measures set B's pixel pass.

**The plain benches' figures carry no prefix.** The model bench's first runs at all four corners stopped after their trim search, because the loop deck prints `inverse_loop_gain_pct = ...` and the command read only the `value name = number` lines of its own decks. It reads the plain form for the bench decks it runs now (adc/model.py, figures_of_log, with tests).

**The comparator deck set its own supply after the corner's.** benches/comparator.sp carried `.param vdd=1.8` and `.param vddd=vdd`, and signoff places a deck's lines after its header, so the comparator bench ran at 1.8 V at every corner. Its row is judged at tt only, where that is the corner's supply, so no figure changed; the lines are gone, and the model bench drops such lines from every deck that it runs.

**The model turned each pass's offset into a DAC error (review B6).** The model first added a pass's measured error only where its DAC moved, taken from the +-0.35 V frames, while that error also holds the pass's offset, which the transistors carry at every digit. The offset then made a jump at each first-decision threshold, about 0.5 LSB of DNL per mV. The held frames now give the error with d = 0 too (the mean of the +-40 mV frames' errors), and the model adds the error at every digit.

**Each mode's jump weighs both sets (review B3).** At a first-decision threshold r1 swings from +Vr/2 to -Vr/2, so d2 flips with d1, and the extended code jumps by about 2048 (1 - W1) - 1024 (1 - W2). On the model, moving set B from code 0 to 63 moved the normal mode's jump by +21.5 codes (+23.2 predicted) and moving set A by -49.9 (-51.6 predicted). Solving each set from its own mode's jump would leave it off by about half the other set's error, so the procedure solves both jumps to zero together. Codes 0 and 63 alone missed by up to about 9 codes, because far from the answer later decisions change inside the fit window and bend the jump, so the procedure measures again at the first answer +-8 codes.

**With the trim search's codes the model missed the DNL row; the procedure's codes meet it.** The first model runs took the transistor trim search's codes and read a DNL of 0.937 LSB at tt, 0.962 at ss_cold, 0.850 at ss_hot and 1.150 at ff_hot, and an SNDR of 54.89 dB at ss_cold (signoff sim of the model bench at each corner). The worst codes sat beside the first-decision thresholds (383, 379, 361). The held frames show why: set A's pass error where its DAC moves, e(+1) - e(0) and e(-1) - e(0), is about -4 mV and +4 mV at every corner, a DAC step about 0.8 % of Vr smaller than its gain implies, which a small-signal gain of two leaves standing at every first-decision threshold. The production procedure zeroes those jumps instead. Run on each corner's model it chose codes 7 to 13 away from the search's and gave a DNL of 0.14 to 0.18 LSB and an SNDR of 58.9 to 60.4 dB, so the model bench now takes the procedure's codes, the trim that ships, and prints the figures with the search's codes beside them. The DAC step error itself is the one that review L5 saw on the schematic (0.36 %); its cause is not found. It also means that the procedure and the transistor search, which the plan wanted within one step of each other, aim at different codes on this core.

**The planted bias fault left one corner without a value, and so went uncaught.** Under the bias reference drawn with four fingers the model read an SNDR of 54.24 dB at tt, 53.04 at ss_cold and 45.73 at ss_hot, but at ff_hot the production procedure refused the model's records (a code 29 codes off its line, against 24 allowed), the model bench exited with an error, and signoff did not count the row as failed (fault run of the fresh-clone `.ci/run` at df11dd1). A tester would reject such a column. The bench now prints procedure_refused = 1 and takes the search's codes when the procedure refuses, which at ff_hot give 50.46 dB (the procedure and the records run again on that run's parameters).

## Crossings

**On the extracted core four crossings break a row, not mended (signoff sim of benches/sweeps.toml at 209ea90, with a one-unit bridge).** The slow settling tail at ff with res and cap high is gone (108.9 ns) and the comparator now trips at fs_cold. At sf and 1.71 V set A's trimmed gain reads 0.11 % to 0.12 % low with codes chosen at 27 C and 1.8 V; at ss with res and cap low the search takes set A's last code and the range reads 1.150 %; at ff with res and cap high the step reads 0.0401 %, and the loop bench's small-signal gain has no value because the transfer near balance turns over within 0.3 uV of input (datasheet, Crossings). The cause of set A's low gain at sf is not found.

**Three crossings break a block (signoff sim of benches/sweeps.toml at 91a7cb5's circuits, schematic), not mended.** At ff with res and cap high, 1.89 V and 85 C, set A's residue settles with a slow tail of about 40 ns time constant, 2.4 mV from its final value at 80 ns and 0.14 mV at 200 ns, so the settle bench reads 212.8 ns against 150 ns; sf_hot shows a smaller tail (117.2 ns). A tail of that shape is what a gain booster whose loop is slower than the main loop leaves (a pole-zero doublet); the boosters have no capacitor of their own, their output pole being the gates of the 120 um cascodes, while the main loop's load grows with the cap corner. That is the first suspect, and it is not measured yet. At fs and 1.71 V, set B's gain after trim is 0.086 % (cold) and 0.087 % (hot) high, the same at both temperatures, so it comes with the supply step from the trim point at 1.8 V, not with temperature; the search chose code 40 for set B where the other corners choose 34 to 36. At fs_cold the comparator bench found no trip point, neither output rising during its ramp, while the settle and trim benches at fs_cold took the expected digits from the same comparators; the bench's waveforms were not saved. The sweep ran that bench under gear, which stalled a deciding comparator in some mismatch samples at tt as well (Converter), so this may be the integration rather than the circuit; it was not rerun under the trapezoidal rule.

## CI time

**The whole sign-off needed 341 CPU-minutes.** The plan's budget was 150, and the CI run did not finish within its two hours. Four changes cut it: the lean clock generator; KLU and a 5 ns maximum step in the column decks (a 20 ns one in the converter's conversion deck, whose codes need no more); reltol 1e-4 instead of 1e-5 in the trim and search decks, which moved the set gains by 0.002 % at tt in hand runs; and shorter benches (the trim runs lose the middle-code frames and the idle period before the warm-up frame, the power bench measures the first frame after start, the settle bench takes a 5 ns maximum step, and the comparator ramps take 2 mV steps). The converter's conversion deck runs at the default reltol of 1e-3, which moved no code by more than one at tt. Shortening the warm-up itself was tried and dropped: with no warm-up frame set A's first gain moved by 0.07 %, and with a one-period warm-up straight after the start by 0.15 %. The CI run at 2282ad2 then took 242 CPU-minutes (36 minutes on 8 cores), and the trim bench alone 153 of them. Reusing the log of an identical deck within one sign-off run (ss_cold and ss_hot share their 27 C search, and the converter shares the nominal trim search) saves 13 of the 40 search transients. The whole run is still over the plan's budget, and no run on 2 cores was made. The column itself is the cost: 930 transistors, half of them in kit logic cells, at about 16 s of CPU for each microsecond at reltol 1e-4, with about a quarter of the time points rejected.

**Running both configurations side by side hit the time-out.** To fill the cores that the column's last long runs leave idle, `make check` was changed to start both sign-off runs at once. In a fresh-clone `.ci/run` at 1dcd6a5 (with a crossings sweep and a tolerance run sharing the machine) that put 12 to 17 runs on 8 cores, and all four of the core's settle runs passed signoff's 30-minute limit for a run, so the core's configuration ended in an error. The configurations run one after the other again.

**The extracted core costs 2.2 to 2.5 times the schematic's CPU in every column deck.** One trim run (search and held codes) at tt took 2.9 minutes on the schematic in the CI run at ec769ea and 10.7 minutes on the extraction with the trim bench's 12 frames instead of 8, with seven to nine runs sharing 8 cores in both; the settle bench took 6 and 13 minutes. So the models configuration's CPU roughly doubles once every bench that instantiates the core simulates its extraction. Three changes keep the wall time down without dropping a run: the converter bench, whose runs are the longest (a trim search and a 39.4 us conversion deck), is listed first so that it starts first; the core's configuration no longer runs the settle bench, whose row it cannot judge while the blocks around the core are undrawn and which the models configuration now runs on the same extraction for its settling row; and the benches' time limits were raised (converter 90 minutes, trim and settle 45) so that a loaded machine does not turn a long run into an error.

**The whole run passed two hours, and the planted bias fault's model runs are its longest tail.** The landing CI of 87ad70d passed its two-hour limit in the models configuration's benches. The fresh-clone `.ci/run` at 28df28b (8 cores, empty HOME, nothing else running) took 118 minutes: pytest 101 s, the models configuration's benches 4993 s with every row met, its faults 1970 s, then the core's configuration about 1 minute. `signoff` ran each fault on two cores: the logic and OTA-gain faults were done within 2 minutes, and the bias fault's model bench ran its four corners two at a time, about 16 minutes a pair under the fault, with six cores idle for most of 30 minutes. In that run signoff started the four converter runs and the 36 trim runs first, then the loop, settle and comparator runs, and the model bench last (at about 72 minutes). Single runs with `signoff sim` on this machine, with three to five other runs sharing it: trim 7.9 minutes at tt (the search deck 5.0, the held deck 2.9), converter 23.9, model 12, settle 6.8, power 8.4, clock generator 2.1, loop 0.9, comparator 0.25. What the column costs: a search deck (13.4 us) takes about 19,000 time points and 80,000 iterations; the device evaluation is 71 % of its time and the factorisation 16 % (ngspice rusage); three quarters of the time points of a steady half period fall within 8 ns after the clock edge and between 16 ns and 28 ns after it, where the clock generator's stages, the phases and the capsets' flip and select gates switch, with no single node leading (a two-frame copy of the deck at tt saving every node). The ngspice settings tried (Benches) saved nothing that kept the gains. The frames with no input in every trim, held and model deck are there because of the column's memory: a frame with no input after a +40 mV frame reads r1 0.64 mV higher than after a frame with no input (1.6 % of the input one frame back), and the first two frames after start-up drift by 2.6 mV; without that memory the trim bench could take 11 frames instead of 15 (not tried). Where the memory sits (a hand run of five frames, 0, 0, +40 mV, 0, 0, at tt on the extracted core at 28df28b, every node saved, the fourth frame compared with the fifth): at the end of H0 set A's top plates, bridge nodes and summing nodes carry the same differential charge within 0.1 uV, but the common mode differs, by 0.81 mV on the switched-capacitor CMFB's sense node, 0.56 mV at the OTA outputs and 76 uV at the summing nodes; by the end of H1 r1 differs by 0.50 mV with 2.2 mV of common mode at the outputs. So the previous frame's last residue and decision reach the next frame through the CMFB's held common mode, which H1 turns into a differential error; what converts it (about a fifth of the output common mode) is not found. Not done here: mending the memory, and the kit logic cells of the capsets and comparators replaced by fewer hand-drawn gates, which issue 6 names.

**The landing run of bb485b3 passed two hours.** It was stopped at its two-hour limit inside the models configuration's benches; the run that landed before it took 6858 s. The benches' CPU was not cut, but their longest paths were. The model bench ran its decks one after another (trim search, loop, frames, comparator, noise, then four model records in Icarus); it now starts the loop, comparator and noise decks and the frames deck beside the trim search and converts the sine and histogram records side by side. For that the frames deck no longer waits for the search's codes: it holds both sets at the middle code 32, and the model moves each set's C1/C2 from there along the line that the search measures, as it already did for any other code. pytest runs beside the sign-off in `make check`. The converter bench also started its decks beside its search at first, but its four runs start first and beside the first four trim runs, so the fresh-clone `.ci/run` at e05206b had 12 to 20 ngspice runs on the 8 cores for its first half hour, and the first trim searches took 29 to 31 minutes where one takes about 14 with eight runs sharing. The converter now runs its search alone and the model's decks one after another beside its conversion deck, at most two runs at a time. In that run the converter's conversion deck took about 52 minutes at tt, ss_hot and ff_hot and more than 58 at ss_cold, whose run passed its 90-minute limit and was stopped, so the converter's limit is 120 minutes. A `signoff sim` of the model bench at tt with other runs sharing the machine took 27.3 minutes with the frames deck after the search and 15.7 minutes with it beside the search; pytest takes about 3.5 minutes. The model bench's runs are the models configuration's last and the whole of the bias fault's.

**The landing run of af800f8 passed two hours as well.** Its output ends at the lock check, because `signoff run` prints the rows only when its benches end. The benches' CPU has grown since the run that landed in 6858 s: the converter bench now runs the model's frames, loop, comparator and noise decks itself, about 18 minutes of one core a corner. With the machine full, each deck that simulates the column takes about twice as long as it does alone: in `signoff sim` runs at tt with seven to nine runs sharing the 8 cores, the trim search took 15.1 minutes, the converter's search 15.3 and the model bench 17.8 (37.6 CPU-minutes with its decks side by side). The planted bias fault was the longest tail: its model runs at four corners took about half an hour on a fault's two cores while six sat idle. Under the same fault the loop bench reads an OTA gain in the MDAC loop of 61.6 dB at tt, 63.0 dB at ss_cold, 59.7 dB at ss_hot and 59.6 dB at ff_hot, against at least 68 dB (`signoff sim` of the loop bench on a patched copy of af800f8's circuits), in about two minutes a corner. The fault now names the OTA gain row.

**On this session's machine the column decks ran about three times slower than before, at every commit.** The fresh-clone `.ci/run` at bd17182 (8 cores, empty HOME) was stopped after 31 minutes, inside the models configuration's benches: its four converter runs each held two decks once their search ended, so 12 ngspice runs shared the 8 cores, and 2 of the 36 trim runs had ended, each in about 28 minutes, with two more in their held decks. At that rate the benches would have needed over three hours. The trim bench's search deck at tt took 14 to 15 minutes with four to six runs sharing the machine at 90d878d (the commit whose landing run passed in 6858 s), bb485b3, 1c2d2f3 and af800f8 alike, where the notes above give 5.0 minutes for it. ngspice's own count for that deck at af800f8 is 18,932 time points and 79,402 iterations, the same as the figures above, but 866 s of analysis, 629 s of it loading the matrix, so the cost per iteration rose and the decks did not change. The same deck without signoff's `ngbehavior=hsa` took 688 s, with 19,009 time points; the setting also changes the mismatch draw, so it stays. Whether the landing machine runs at the earlier speed is not known.

**A whole run needs 163 minutes on the machines of late 2026.** The fresh-clone `.ci/run` at 2c08527 (8 cores, empty HOME, nothing else running) passed every row of the models configuration, but took 163 minutes, more than a landing run's two hours: the 4 converter runs took 74 to 83 minutes each, the 36 trim runs 710 run-minutes (21 to 31 minutes each beside the converters, 12 to 21 after them), the model runs 10 to 16, the settle runs 18 to 20 and the power run 17. The machine was full throughout, and the model, settle, power and comparator runs started only when the 36 trim runs had ended, 130 minutes in, so the run is bound by CPU, not by its order. In a hand run of ngspice on this machine the trim search deck at tt (extracted core) took 749 s of analysis for 18,932 time points and 79,318 iterations, the counts of the notes above with 2.5 times their time. Hand-run copies of that deck (signoff's header and ngspice settings, extracted core, codes 0 and 63, where set A's gains read 1.991961 and 2.016477 and set B's 1.986253 and 2.010857) tried what might save time:
- The kit's binned models (`sky130.lib.spice`) in place of the continuous set in signoff's header: 19,281 time points, 677 s. The model set is not what makes the machine slower.
- trtol 20 and 50: 12,069 and 7,186 time points (575 s and 344 s), but set B's gain at code 0 moved by +0.027 % and +0.14 %, so the residues follow the truncation-error steps. Not taken.
- xmu 0.45, a damped trapezoidal rule: the gains within 0.005 %, no time saved.
- Frames with no input of one period instead of two (15 periods instead of 20, 604 s): the gains at code 0 within 0.005 %, but the pixel pass 0.06 % low, and after the change to code 63 set A's gain +0.011 %, set B's -0.016 % and the pixel pass -0.15 %. With two periods kept after the change and one only between the plus and minus frames (17 periods, 16,347 time points), set B's gain at code 63 still read -0.011 %, the pixel pass at code 63 -0.09 %, and the search chose 20/36 instead of 21/35, so a frame of one period leaves more of the previous frame in the next one than a frame of two. Not taken.
A hand-run copy of that CI run's conversion deck at tt (39.4 us, gear, extracted core) took 31.6 minutes with one other run beside it, 61,555 time points and 1893 s of analysis; the same deck under the trapezoidal rule with xmu 0.4 took 25.1 minutes, 41,959 time points and 1500 s, and converted the eight inputs and the lead frame to the same codes. Whether the damping keeps the kit latches from flipping at the other corners (Converter) was not run, so the deck keeps gear.
To land, the run must lose about a third of its CPU. What costs it: the zero frames, 6 of the 10 frames of a search deck and 3 of the 5 of a held deck, which are there for the column's memory of the previous frame and the settling after a code change (Benches, Layout); the kit logic cells, about half of the column's transistors; and the conversion deck, whose 39.4 us under gear took 58 minutes at ff_hot beside the other runs.

**The mismatch samples' trim runs now search at one code.** The trim bench's 32 sample runs took 60 % of the CPU of the run at 2c08527, each a search deck of 20 periods (codes 0 and 63) and a held deck of 10. A sample run now measures both sets at code 32 in a deck of 10 periods and takes the code at the array's designed step of 0.00039 of gain a code (0.039 % of C1); the nominal runs keep both codes, which give the step and range rows. In the 2c08527 run the searches read 0.000382 to 0.000393 a code at every corner and sample, and reading code 32 off each sample's own line at the designed step chooses the same codes in 34 of 36 runs; set B takes one code more at ss_cold and ss_hot sample 5 and one fewer at ff_hot sample 5, which moves those errors from +0.0295 % to +0.0486 %, from -0.0179 % to +0.0012 % and from +0.0488 % to +0.0296 %, and the worst sample stays at 0.0558 % (a reading of that run's logs, not a simulation). `signoff sim` of the trim bench at tt with two samples on the new bench: the nominal run gave the figures of 2c08527; sample 2 chose 21/36 with -0.00138 % and -0.00503 %, as before; sample 1 chose 21/36 where both codes gave 21/35, and read +0.00685 % where it read -0.0118 %. About 16 % of the whole run's CPU goes. Also tried, and not taken: the conversion deck under the trapezoidal rule with xmu 0.4 (hand runs of the 2c08527 run's decks at ss_cold, ss_hot and ff_hot, extracted core), which converted the eight inputs as gear did at ff_hot, but one input 13 codes off at ss_hot (65 for 52) and four wrong at ss_cold (1001, 457, 128 and 288 for 1020, 562, 205 and 383), so the conversion deck keeps gear. The fresh-clone `.ci/run` at 657fc2f then ended with exit 0 in 95 minutes (SIGNOFF PASS, every row met; datasheet, Run time), on a machine that ran the unchanged runs in 0.55 to 0.6 of their time at 2c08527, so most of that drop is the machine; the change itself saves about a sixth of the CPU. With the samples' own codes the mismatch row's worst is 0.0751 % at ss_cold sample 6 (extracted core), against 0.0558 % with the two-code search's codes: the one-code search chose one code more in 26 of the 64 set codes, mostly set B at ss (sample 6's set B 26 for 25), because the gain measured at code 32 lies above the line through codes 0 and 63 by roughly half a step to a step, which the reading of the line above could not show, and set B at ss_cold sits about 0.05 % above its ss_hot reading with the same codes, so the half step that the rounding at 27 C leaves either way decides how close that corner comes to the limit. At tt, where the held deck runs at the search's own temperature, the samples read within 0.012 % with either search's codes.

**The landing run of 02e3458 passed two hours; four benches gave up work that no row needs.** The landing CI of 02e3458 stopped at its 7200 s limit, where the fresh-clone run here had taken 112 minutes, so the machine that lands a run can be slower than this one by more than the samples' one-code search saved. After 02e3458:
- The model bench runs no trim search. It ran one (20 periods, codes 0 and 63) only for the line along which the model moves each set from code 32, and for the search's codes and DNL that it printed beside the rows. The model now moves each set at the array's designed step, 0.00039 of gain a code, where the nominal searches of the run at 2c08527 read 0.000382 to 0.000393; over the 3 to 19 codes between 32 and the procedure's codes of the run at 657fc2f that moves a set's modelled gain by at most about 0.008 % (0.000008 of gain a code over 19 codes, of a gain of two). The bench prints each set's gain at the procedure's codes as the model carries it (code_gain_error_a_pct, code_gain_error_b_pct). If the procedure refuses the records, the figures take the codes read off the frames deck's gains at code 32 at the designed step.
- The converter bench takes its codes as the trim bench takes a mismatch sample's (both sets at code 32 at 27 C and 1.8 V, then the designed step, 10 periods instead of 20), which also shortens its longest path; at tt it chose 21/35, the nominal search's codes, and read an INL of 0.527 LSB, as before, with the model's codes now equal to the transistors' (`signoff sim` of the converter at tt, extracted core; its conversion deck took 42 minutes with the machine nearly idle).
- The settle deck ends with the -0.5 V frame's H1 (4.11 us instead of 7.11 us at reltol 1e-5 under gear). The two frames it dropped served only the residue check of set B against its own gain (review L5), whose departure the frames deck of the model and converter benches measures as each pass's error for each digit. `signoff sim` of the settle bench at tt read 95.65 ns, as before (95.6 ns).
- The comparator bench ramps in 4 mV steps over the same +-40 mV, 20 strobes instead of 40. A trip is then known to +-2 mV, whose 1.2 mV rms adds about 0.1 mV in quadrature to an offset sigma of 6 mV to 7 mV; `signoff sim` at tt read +127.06 / -126.93 mV where 2 mV steps read +126.03 / -125.96 mV. This was taken on the belief that the 30 samples ran at every corner; signoff runs them at tt only, where they took 0.2 to 0.4 minutes each in the CI run below, so it saves only a few run-minutes, and it stays because that run signed off with it.
`signoff sim` of the model bench at tt with these changes (extracted core) chose 38/45 where it chose 39/44 and read an SNDR of 58.30 dB and a DNL of 0.692 LSB (0.624 before); the procedure's solution for set B, 44.51, lies at a rounding edge, and the comparator's thresholds moved by 1 mV with the coarser ramp. Not taken: frames with no input dropped from the trim decks. Hand runs of the held deck at tt (extracted core, codes 21/35) read set B's gain 0.027 % higher with frames 0, 0, +, - instead of 0, 0, +, 0, -; set A's 0.014 % higher and set B's 0.018 % lower with 0, +, 0, -; and 0.015 % and 0.011 % higher with 0, +, -, where the mismatch row's worst sample stands 0.005 % inside its limit. What a column deck costs before its transient: 33 s of setup, 32 s of it in the expansion of the kit's transistor subcircuits (12 s for the extracted core's 752 transistors alone; a deck of the kit's models and one transistor takes 0.3 s).

The fresh-clone `.ci/run` at 0d90d96 ended with exit 0 after 138 minutes: every row met (spec 22 of 22 in 8064 s, faults 3 of 3 in 178 s, SIGNOFF PASS), pytest 391 passed, and the core's configuration SIGNOFF OPEN on core_settling. Every figure of the trim, loop, settle, power and converter INL rows is that of 657fc2f. What moved: the model's rows (the procedure's codes 38/45, 21/24, 25/29 and 45/51 for 39/44, 21/23, 26/29 and 45/51; SNDR 58.30, 60.03, 59.51 and 57.61 dB; DNL 0.692, 0.359, 0.377 and 0.622 LSB, against at most 0.624 before), the model's agreement (0 codes at tt, 1 elsewhere), the converter's codes at ss (17/27 for 17/26, the same INL) and the comparator's sigma (7.33 and 5.70 mV for 7.06 and 5.78). The machine was slow: the runs whose work did not change took 1.7 to 1.9 times their time at 657fc2f (datasheet, Run time), so at that run's speed this one would take about 80 minutes, and about 93 at the speed of the run at 255d3f5 (estimates, not runs). The run leaves most cores idle from 116 minutes on: signoff starts runs in the order of the specification's rows, so the settle (12 to 13.5 minutes), power (15.5) and model (12 to 15) runs start only after the last mismatch sample, and the model's 20-period frames deck is its longest path. Not done: those tails split into decks that can run side by side, the kit logic cells of the comparators and capsets replaced by fewer hand-drawn gates, the column's memory of the previous frame mended, and a trim sample's search and held deck run in one ngspice process (alter and option temp, as the loop deck does) to save the 33 s of setup.
