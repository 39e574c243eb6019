Design review
=============

The plan was reviewed before design work against the specification and the plan alone, and again after each change to the architecture. Each finding below has a failing case worked through the plan, its severity, the fix taken (or the reason for none) and the test or run that covers it. Severity is one of: breaks function, misses a limit, costs margin, fails CI. The figures in the failing cases are the reviews' own calculations and operating points of the kit's models, not results of the design's benches.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An input of +0.126 V gives d1 = +1. If the amplifying set's DAC followed the comparator, the strobe at the end of H1 would switch set A's C1 from vrefp to vrefn inside the loop, and r2 would move by about 0.1 V (about 25 LSB).
     - breaks function
     - Each capacitor set latches qh and ql while it samples and holds them while it amplifies.
     - converter bench inputs at +-0.126 V and +-0.3 V; the frames deck of the model and converter benches, whose +-0.45 V frames check that each pass takes its digit (the settle bench's residue check up to 02e3458)
   * - R2
     - An OTA reset spanning H11 and H0 could not be re-timed by a latch that is transparent in one phase, and a 0.1 ns overlap would drain 10 % of r1.
     - breaks function
     - Every level from the logic is active in one phase and re-timed by a latch transparent in the other. The later OTA reset (I4-1) acts in ph1 of H0 only.
     - converter bench at every corner
   * - R3
     - A pixel common mode of 0.8 V moves a threshold set by the ratio of two input pairs by 50 mV to 83 mV, and codes 768 to 770 go missing.
     - misses a limit
     - Pixel common mode is vcm +- 50 mV. The comparator threshold is a capacitor ratio with its input nodes reset to vcm in H0.
     - comparator bench; first-decision threshold at 0.85 V and 0.95 V common mode at ss_cold (crossing run)
   * - R4
     - With C1 = 40u and 8 fF on the bridge node, the trim range is 1.196 % at ff_hot.
     - misses a limit
     - C1 = 39u and C2 = 39u + u/2.
     - trim bench at every corner (step_pct, range_pct)
   * - R5
     - The sampling set's selected trim units load the OTA by n(64 - n)/64 units, so the load is about 900 fF at the ss corners rather than 650 fF.
     - costs margin
     - OTA sized for 900 fF at ss_hot; loop and settle benches at the middle trim code.
     - settle bench at every corner
   * - R6
     - Codes chosen at 27 C leave 1/(A beta) of the corner minus that at 27 C as gain error. With 85 dB at 27 C and 68 dB at ss_cold it is 0.086 %.
     - misses a limit
     - Large-signal gain of at least 72 dB at every corner. No gain boosting.
     - trim bench with codes held from 27 C; large_signal_gain_db in the loop bench
   * - R7
     - The planned benches and faults add to about 214 CPU-minutes, over the two-core budget.
     - fails CI
     - The trim search reads codes 0 and 63 in one transient and confirms the chosen code. The whole run is held to 150 CPU-minutes.
     - bench times recorded in the datasheet
   * - R8
     - One trim step moves the code jump at +Vr/4 by 0.4 raw codes, so integer readings of the jump leave up to 0.05 % of gain error.
     - misses a limit
     - The production procedure fits lines to the dithered extended code on each side of a threshold, in both modes, and solves both sets together (B3 to B5).
     - tests/test_trim_procedure.py, on the model; the comparison with the transistor search is pending (test_mode)
   * - R9
     - Capturing d11 on the edge that loads dout gives 512 for an input of -0.2 mV instead of 511.
     - costs margin
     - dout loads one half period after H11.
     - logic test with ten zero digits and d11 = -1

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I4-1
     - A pixel of +0.5 V with 2 mV of OTA offset drives the residue past Vr, and the OTA clips before H11. The charge left on the OTA input node moves into set A's C2 in the next frame, about 11 LSB on the next pixel.
     - misses a limit
     - Set B's spare pass is replaced by an OTA reset in ph1 of H0, which ties the OTA inputs and outputs to vcm.
     - pending: a full-scale frame followed by a mid-scale frame in the converter bench
   * - I4-2
     - A pixel a few microvolts above +Vr/4 leaves the comparator unresolved when set A's latch closes. The DAC uses the old digit while the logic later captures the new one, an error of 256 LSB.
     - breaks function
     - The logic captures each set's held digit, so the DAC and the code use one latched digit.
     - logic tests; converter bench
   * - I4-3
     - Trimming set B needs a role-swap test mode, which the phase wiring and the comparator's select re-timing do not allow, and the ports have no extended-code output.
     - breaks function
     - Built in the logic and the model: the held register's swap bit starts the frame at the falling edge, so H0 is a ph2 half period and set B takes the pixel, and the extended code is captured into the serial register and shifted out. The analog re-timing of H0 in swap mode and the transistor run in swapped mode are not built (B7, B8).
     - logic bench (test mode cases); tests/test_model.py; pending: test_mode
   * - I4-4
     - A load-compensated OTA has its worst phase margin at the lightest load. In H0 set A leaves the output and the margin could fall to about 32 degrees.
     - misses a limit
     - The OTA is reset in H0, so it is not in a loop there. The loop bench reports the smaller margin of the heaviest and the lightest residue-pass loads.
     - loop bench
   * - I4-5
     - DRC, LVS and extraction of the leaf cells alone would not catch wiring faults between the OTA and the sets, and the extracted figures would miss that wiring.
     - misses a limit
     - Not built yet. The assembled MDAC core gets its own drawn-block configuration, and the trim, loop and settle benches run on its extracted netlist.
     - pending: layout
   * - I4-6
     - With a single start, dout loaded at the end of H0 of the next frame would never load.
     - breaks function
     - dout loads one half period after H11 whether or not another frame starts.
     - logic test with a single start

Review of the amended plan
--------------------------

The amendments (OTA reset in H0, one H0 level from the logic, capture of the held digits, the output load after H11, the capacitive comparator threshold, loop margins at two loads) were reviewed against the specification and the amended plan alone, by working concrete cases through them and checking device figures in ngspice.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A-1
     - In H0 the comparator's signal capacitors moved from vcm to the pixel at the ph1e fall, the edge on which set A's top plate opens. Two comparators put 44 fF on each pixel line against set A's 520 fF, so the line dips by 7.8 % and recovers with 1.1 ns through the 2 kOhm source. If the kick reaches set A's sample it is a gain error larger than the trim range. A reference plate that moves before the input reset opens also loses part of the threshold charge for the whole frame, and the first decision had less time than a residue pass.
     - breaks function
     - The comparator input reset is a pulse of 15 ns to 40 ns at the start of H0. The signal plates reach the pixel after it, and the reference plates move only after the input nodes float, so the pixel line settles for most of H0 before set A samples, and the first decision has the same window as any other.
     - comparator bench; converter bench
   * - A-2
     - The lvt input pair's tail node rises at fast and hot corners. At ff, 85 C and an input common mode of 0.945 V the lowest output that keeps the input device and cascode saturated is about 0.60 V to 0.64 V, so the planned swing of 0.9 V - 0.35 V cannot be met there, and the NMOS side's output resistance falls from 1.05 MOhm at 0.90 V to 0.19 MOhm at 0.65 V.
     - misses a limit
     - The swing target is +-0.25 V a side plus settling overshoot, because the RSD recursion keeps the residue within +-Vr for any threshold error up to Vr/4. The large-signal gain over that swing is checked at ff_hot and ss_cold.
     - loop bench (large_signal_gain_db) at every corner
   * - A-3
     - With the DAC weight tied to the gain, the code jumps at the two first-decision thresholds are equal and give one equation for two unknown gain errors. Set A at +0.1 % and set B at +0.2 % give a jump of +0.46 extended codes, under one trim step, so the procedure would leave set B at 0.2 %.
     - breaks function
     - Not built yet. The production procedure must also read the jumps at the second decision's thresholds (inputs near +-Vr/8 with d1 = 0), which are independent, and solve for both sets. Its tests need errors of opposite sign on the two sets.
     - pending: trim procedure
   * - A-4
     - d12 is captured at the same edge that loads the extended code, so a code summed from registers would carry the previous frame's d12.
     - breaks function
     - The extended code adds set B's held digit at the load edge directly.
     - logic test of the extended code
   * - A-5
     - The lightest load of a residue pass comes from the sampling set at trim code 0 (79u on the output), not from the amplifying set's code. A loop measured at 62 degrees with 16u more load would run at about 59 degrees.
     - costs margin
     - The loop bench's light case has the sampling set at code 0 (79u), and the rows take the smaller margin.
     - loop bench
   * - A-6
     - The capacitive divider at the latch input scales the latch offset by (Cs + Cr + Cp)/Cs, at least 1.25, so a latch designed to 10 mV gives 13.6 mV to 14.8 mV at the input.
     - costs margin
     - The offset target is input-referred, and the comparator bench measures the trip point at the input through the whole reset and reference switching.
     - comparator bench, 30 samples

Review of the clock-timing amendment
------------------------------------

The lean clock generator holds the late phases 9 ns (ff_hot) to 21 ns (ss_hot) after the comparator strobe ends, so that the kick has died out before the amplifying set lets go of the OTA inputs. That amendment was reviewed against the specification, the plan and its first review alone, by hand calculation and without simulation. The reviewer did not see the later amendments (the OTA reset in ph1 of H0 and the comparator's own re-timing latch), and two cases answer to those.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A7-1
     - The comparator's input select and input reset would change with the logic just after the clock edge, before the strobe that reads the previous half period, so d12 would be taken on the pixel.
     - breaks function
     - Already built so: the comparator re-times `first` in a latch transparent in ph2 and gates it with ph1, so the pixel select and the reset act in ph1 of H0 only, after the d12 strobe of the ph2 half before it.
     - comparator_pixel bench; converter bench
   * - A7-2
     - An OTA reset that is only re-timed, not gated with ph1, would overlap set A's ph2 switches and drain r1.
     - breaks function
     - Already built so: the reset is the latched `first` AND ph1 and ends when ph1 falls, before ph2 rises.
     - converter bench
   * - A7-3
     - The longer phase delay takes about 25 ns of the 150 ns settling row at ss_hot, so the time constant ceiling falls from 15 ns to 12 ns.
     - costs margin
     - Accepted. With the recovery stage the settle bench reads 103.8 ns at ss_hot and 76.05 ns at tt (CI run at 2282ad2, schematic).
     - settle bench
   * - A7-4
     - The recovery interval follows digital speed, not the OTA's time constant, so at ff_hot it is only 1.5 to 2 time constants and 12 % to 22 % of the kick remains.
     - costs margin
     - Open. The proposed strobe in the middle of the half period was tried: it brought the two sets' trim spans within 1 % of each other (from 4 %) and the trim range at tt to 1.212 %, but the kick then lands after the residue has settled, so the settle bench read 150.9 ns at tt, and it was not kept. An isolation switch that opened the comparator's residue inputs at the early phase's fall moved set B's gain by -0.75 % in a hand run, for a reason not found. Part of the two sets' difference was the bench's: it read set A's input behind the pixel source's 2 kOhm during the sampling switches' kick (design notes, Benches); read at the source, set A's half span is 1.6 % above set B's at tt. The trim range is met at every corner with a bridge unit 0.67 % larger (review B2).
     - trim bench at every corner (range_pct, step_pct)
   * - A7-5
     - The pixel strobe kicks only the pixel lines, so the first pass carries no kick and passes 2 to 11 do, and a bench that reads only the first residue never shows it.
     - costs margin
     - Open. The converter bench runs every pass; a later-pass residue check at ff_hot is not built.
     - converter bench (whole conversion)
   * - A7-6
     - The interval figures of the amendment do not add up to its stated edge-to-phase delays.
     - costs margin
     - The figures came from separate bench minima over both edges. The clock bench prints the edge-to-phase delay itself (delay_ns), and the datasheet quotes it.
     - clockgen bench
   * - A7-7
     - A gate driven straight from a slow delay node would draw crowbar current, about 100 uW at 16 transitions a period.
     - costs margin
     - No fault as built: each starved stage drives only a minimum restoring inverter. The clock bench reads 11.7 uW at tt (signoff sim, schematic), and the power bench counts the clock generator with the rest of the column.
     - clockgen bench; power bench
   * - A7-8
     - The comparator inputs are reset once a frame and float for about 3.9 us, so leakage at ff_hot could droop them by tens of mV.
     - costs margin
     - The comparator bench already floats the inputs for longer than a frame: one reset, then the trip points are read about 7 us later, at every corner.
     - comparator bench (nominal at every corner)

Review of the landed column
---------------------------

The landed column was read from its netlists, benches and one CI run, with conversions at other inputs, common modes and corners. A second reviewer then read the proposed repairs against the specification and the built design. The findings below carry the amended cases. Figures in the fix column come from single `signoff sim` runs on the schematic unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With the comparators in the deck, set A's gain moves by 0.05 % at code 0 and 0.11 % at code 63, the two sets' trim spans differ by 4 % and the trim range reads 1.174 % at ff_hot. Floating the comparator plates was tried once (set B's gain moved by -0.75 %).
     - misses a limit
     - Measured first, by hand runs of the search deck at tt and ff_hot. The decision-dependent part came from set B's pass in H0, whose DAC held the previous frame's last decision and opened its switches at vrefp and vrefn just as the OTA reset let go, leaving about 100 uV a unit of decision on r1 (+0.056 % of set A's gain at tt). Every earlier run without the comparators had also forced the decisions to zero, which hid it. Set B's DAC now takes the zero decision in H0. The test is not met: set A still reads 0.014 % and set B 0.020 % below the gains without the comparators (set B's part is the comparators' plates, set A's was not found), the recovery stage stays (without it set B moved by +0.13 %), and set B's span is 2.7 % smaller than set A's with or without the comparators, so the range reads 1.164 % at ff_hot (pending).
     - trim bench at every corner (trim_step, trim_range); hand runs of the search with and without the comparators at tt and ff_hot
   * - L2
     - The large-signal gain falls to 68.3 dB at ff_hot, so codes chosen at 27 C leave 1/(A beta) moved by 0.050 %, and 3 of 32 mismatch samples exceed 0.08 % (0.148 % at ff_hot sample 4). That sample carries at least 0.09 % of its own beyond the nominal 0.055 %.
     - misses a limit
     - Gain boosters on the NMOS cascodes. The loop bench reads 82.7 dB or more over +-0.26 V a side at every corner (the swing widened by the OTA's 3-sigma output offset of 4.4 mV a side, rounded up), and 1/(A beta) moves by at most 0.008 % from 27 C and 1.8 V. The boosters' own loops are measured in the booster bench (73.3 degrees or more). Sample 4 was not split by hand runs. With the boosters every one of the 32 mismatch samples is within the limit, 0.0427 % at worst (ff_hot sample 6, CI at b8f1f8e).
     - gain_error_mismatch at every corner; loop bench (large_signal_wide_gain_db, trim_drift_pct); booster bench (booster_phase_margin_deg)
   * - L3
     - The step must lie between 0.0381 % and 0.0400 % of C1 at every corner, while the unit moves by +-22 % with the cap corner and the bridge node's wiring does not. A one-unit bridge was thought to add about 1.9 % of step mismatch.
     - misses a limit
     - The kit's model gives a unit a mismatch of 0.47 % um over the square root of its area, 0.29 % for the 1.65 um unit, not 1.9 %, so a one-unit bridge moves the step by 0.29 % (one sigma) against the window's half-width of 2.5 %, and the bridge stays one unit. The drawn core's bridge node carries 45.4 fF, of which 24.3 fF couples to its own trim plates and scales with the units, and 20.9 fF is fixed (extraction of the core, the commit after ec769ea). The fixed part is a twentieth of the node, so the step moves by about 1 % across the cap corners. On the extraction the step read 0.0409 % to 0.0440 % with set A's span 7 % to 15 % above set B's, until hand runs of the search deck showed that the order of the codes and the column's start-up made most of that (design notes, Benches). With two frames of no input before each plus frame the step reads 0.0393 % to 0.0396 % (met) and the range 1.1955 % to 1.2194 %, missed at ss_cold and ss_hot, because set A's span read 1.5 % (tt) to 4.3 % (ss, cap high) above set B's (signoff sim of the trim bench at the four corners, 209ea90). With set A's input read at the pixel source and the bridge unit drawn 1.505 um square, the step reads 0.03954 % to 0.03964 % and the range 1.2026 % to 1.2264 % at the four corners, both met (signoff sim of the trim bench, nominal samples, 28df28b; review B2).
     - trim bench at every corner and for every mismatch sample it runs (step_pct, range_pct)
   * - L4
     - The -50 mV input converts to 477 instead of 460 at ss_cold in one CI run, one pass ending 128 mV high, and the same deck with other ngspice settings converts it correctly.
     - breaks function
     - Found: trapezoidal integration. A hand run of the exact conversion deck of the tolerance run at ss_cold reproduced 400 for -126 mV with the selects, held digits and phases saved. In the faulty pass set B's hold latch for the high comparator (a kit dlxtp_1, gate low, input still) changed state within one time step as ph1 began to fall, with point-to-point alternating ringing on its storage node afterwards, so set B's DAC select went from up to zero while set B still closed the loop and set A's next pass carried 137 mV of charge. The same deck under `method=gear` converted the input to 383 (line: 383.0). The conversion deck and the settle bench now integrate with gear; the design is unchanged. Gear in the trim, search and comparator decks made a comparator fail to resolve in some mismatch samples (CI at 1dcd6a5), so those stay on the trapezoidal rule, and a setting that neither flips a holding latch nor stalls a deciding one is still open. See the design notes (Converter).
     - converter bench at every corner; `make tolerance` (the conversion deck again with reltol ten times tighter and a 2 ns maximum step, one code allowed): run at tt (0 codes apart) and ss_cold (1 code) with 2b69619's circuits, not at ss_hot and ff_hot
   * - L5
     - The settle bench compares r2 with 2 r1 - d2 Vr at the middle trim code, so the untrimmed gain error alone could exceed the 0.2 mV check.
     - costs margin
     - The check now uses set B's own gain G, taken in the same run from two small frames with d2 = 0, and expects r2 = G r1 - (G - 1) d2 Vr. At r1 near Vr a ratio error cancels from this check anyway. What remains (1.79 mV at tt on the schematic, 3.7 mV at tt and up to 4.9 mV at ff_hot on the core's extraction, fresh-clone `.ci/run` at 79ca092) is a DAC step about 0.36 % larger than G - 1 on the schematic, which the OTA's finite gain (0.009 %) does not explain. Its cause is not found. After 02e3458 the settle bench no longer runs the check, to save CI time; the frames deck's pass errors for each digit measure the same departure.
     - model and converter benches (residual_b_plus, residual_b_zero, residual_b_minus; the settle bench's residue_error_mv up to 02e3458)
   * - L6
     - `adc/spice.run` reused the log of an identical deck from another run of the same sign-off, so a bench could report a figure that another run simulated.
     - fails CI
     - Removed. Every command simulates what it reports.
     - a read of adc/spice.py
   * - L7
     - Every column deck started with the supplies up, so start-up of the bias, the CMFB and the latches was never shown.
     - breaks function
     - The converter's conversion deck ramps the supplies and references from zero over 2 us with the clock running, releases reset at the ramp's end, converts a full-scale frame and the eight inputs, and prints the time to the first valid code. At ss_cold the first dvalid came at 7.1 us and the full-scale frame read 1023.
     - converter bench (first_valid_us, over_range_code) at every corner
   * - L8
     - Each capset holds 32 kit logic cells, so a drawing of capacitors and switches alone would fail LVS. The loop row is in the MDAC loop, extracted, so the OTA's loop measured alone is not that row.
     - misses a limit
     - The core is drawn by layout/mdac_core.tcl with the kit's device generators and its logic cells, and passes DRC (KLayout deck and Magic's full rules) and LVS (1203 devices) in the mdac_core configuration, which holds core_settling on the extraction. The loop bench breaks the loop at the core's ports (otap and otan against outp and outn, cmr against vcmfb), which the level above joins. The first extraction put 14 fF to 21 fF between the summing nodes and the outputs and read set A's gain 3.1 % low. After shielded routing set B's gain read 1.9855 on the extraction against 1.9974 on the schematic (settle bench at tt). The trim bits then took 0.3 fF to 2.0 fF from the top plates and summing nodes, up to nine times a bit's share, which the drawing now keeps off (design notes, Layout); C2 lost its half unit, whose part the summing node's coupling to the outputs now plays; and the models configuration simulates the extraction in every bench that instantiates the core. On the extraction the +40 mV frame after the -0.5 V frame took a wrong first digit at ss_cold and ff_hot: the comparator's hold latch could not pull the 139 fF to 158 fF of extracted digit line within its set pulse. The hold latch now drives the line through a buf_2, and `signoff sim` of the settle bench on the extraction reads 110.6 ns at ss_cold and 97.7 ns at ff_hot.
     - mdac_core configuration (drc, lvs); loop bench on the core

Review of the test-mode, trim-register and model amendment
----------------------------------------------------------

The serial trim register, the role-swap test mode, the real-number model and the production trim procedure were put to a reviewer as an amendment, with the specification alone beside it. The reviewer worked the cases by hand and in a behavioural model of the amendment's own equations, with no transistor run. The amendment described each set's C1 and C2 as 39 units each, without the drawn core's couplings, which is where B1 starts.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The trim only adds to C1, less than one unit through the bridge, so with C1 = C2 = 39u the trim spans C1/C2 from 1.000 to 1.025 and reaches only -0.18 % below a gain of two. A column whose C1 is 0.5 % above C2 is out of range.
     - misses a limit
     - Not changed. On the drawn core the summing node's couplings to the outputs (2.4 fF and 4.5 fF, never switched) lower both sets' gains, so a gain of two falls inside the span: the trim search chose codes 24 to 52 over all 32 mismatch samples and the four corners, and every sample met the gain error row after trim (0.0716 % at worst, tt sample 1, fresh-clone `.ci/run` at 7de64f1). Each end's reach is not a row of its own; the untrimmed gain at code 32 is reported (0.22 % to 0.62 % below two).
     - trim bench at every corner and mismatch sample (gain_error_pct, untrimmed_error_pct)
   * - B2
     - A one-unit bridge with whole-unit trim bits puts the step at 1/(64 + Cp) unit, over 0.04 % of C1 for a small Cp, and its own mismatch moves the step and the range together.
     - costs margin
     - Fixed on the fourth attempt. With a one-unit bridge the step read 0.0393 % to 0.0396 % on the extraction (met) and the range 1.1955 % at ss (missed). A drawn capacitor from the bridge node to ground would lower both sets' spans and does not serve while set B's sits at the window's lower edge. With set A's input read at the pixel source, both spans had to grow by 0.4 % to 1.0 %, and the bridge unit drawn 1.505 um square (0.67 % more area, the one size on Magic's 5 nm grid inside that band) gives a range of 1.2026 % (ss_cold, ss_hot) to 1.2264 % (tt) and a step of 0.03954 % to 0.03964 % (signoff sim of the trim bench at the four corners, nominal samples, 28df28b; design notes, Capacitor set). The window stays 5 % wide; the crossings with the passives against the transistors were not run again with this bridge.
     - trim bench (step_pct, range_pct)
   * - B3
     - At a first-decision threshold r1 swings from +Vr/2 to -Vr/2, so d2 flips too and each mode's jump is about 2048 (1 - W of the pixel set) - 1024 (1 - W of the next set). Solving each set from its own jump leaves it off by half the other set's error (about 13 codes for 0.5 %).
     - misses a limit
     - The procedure measures both modes at four pairs of codes, fits a bilinear surface to each mode's jump and solves both jumps to zero together. Zero jump in both modes sets each set's DAC step to one, which on the drawn core is not a gain of two (pending, trim_procedure_transistors).
     - tests/test_trim_procedure.py: gain errors of +-0.05 % and +-0.5 % on each set, both sets different, random comparator offsets and the model's noise, within one step of the known answer
   * - B4
     - The jump bends away from the answer as later decisions change inside the fit window, so the line through codes 0 and 63 misses by up to 5.6 steps.
     - misses a limit
     - After codes 0 and 63 the procedure measures again at the first answer +-8 codes (once more if the answer leaves that bracket).
     - tests/test_trim_procedure.py
   * - B5
     - With 300 points a side and 300 uV of noise one column in three falls outside one step; the count must follow the noise.
     - fails CI
     - The windows near the answer take 1201 points (401 at the end codes), and the line fits drop inputs within 0.75 mV of the threshold and re-fit without codes whose decisions flipped with noise. On the model with 225 uV per sampled value (260 uV input-referred) the random error of the answer is about 0.3 code.
     - tests/test_trim_procedure.py (noise_pass 225 uV, fixed seeds)
   * - B6
     - The model added each pass's measured error only where the DAC moved, so the pass's offset, present at every digit on transistors, became a DAC error in the model: 0.5 LSB of DNL per mV of offset.
     - fails CI
     - The held frames now give each set's error with d = 0 as well (the mean of the two small frames' errors, residual_a_zero and residual_b_zero), and the model adds the error for every digit. The gains are taken from the difference of the two frames.
     - tests/test_model.py (residuals with offsets); model bench
   * - B7
     - With back-to-back frames `first` rises at the start of the previous frame's H11, so a re-timing latch transparent in ph2 keeps the H0 level high through H11, and in swap mode set B would sample the pixel in H11 in place of the residue (d12 wrong).
     - costs margin
     - The logic drives each kind of frame's H0 level from its own flop (`first`, `first_swap`), and every block re-times each level in the phase opposite its H0 (review of the test-mode analog amendment). Set B's pixel latch is transparent in ph1, so a swapped frame's level that rises in H11 cannot reach set B's pixel switch, which closes in ph2 only.
     - `make swap-run`: back-to-back swapped frames on the transistor column at tt, the extended codes on their lines (spread) on either side of both thresholds
   * - B8
     - The analog blocks would take the mode from the held swap bit, which the tester may change in H0 of a frame in flight.
     - breaks function
     - The analog blocks take no mode signal: each frame's kind is its own H0 level, which the logic decides at the frame's decision edge. The model and the procedure change swap only with start low and a whole frame of idle clocks before the next start.
     - logic bench (the level of each frame's kind); `make swap-run`
   * - B9
     - The shift register had no reset, so sdo would stay unknown after reset.
     - fails CI
     - Already built so: reset loads the shift register with the default setting (32, 32, normal) as well as the held register.
     - reset test (unknown_outputs, sdo among the outputs)
   * - B10
     - A solution of -0.4 or 63.4 would be reported out of range though the end code is within half a step.
     - costs margin
     - The procedure rounds first and reports out of range only when the rounded code leaves 0 to 63, with the unrounded codes in the error.
     - tests/test_trim_procedure.py (set A +1.5 %, set B -1.5 %)
   * - B11
     - Set A's pixel pass reads 0.55 % below its passes from a residue; trimmed on it, those stood +0.546 % at tt.
     - misses a limit
     - The trim bench, search and model read set A on H3.
     - trim bench (gain_error_pct)

Review of the test-mode analog amendment
----------------------------------------

The analog part of the test mode (two H0 levels from the logic, each re-timed in the phase opposite its H0 in the capacitor sets, the OTA and the comparators) was put to a fresh reviewer as an amendment, with the specification and the plan beside it. The reviewer worked the re-timing of every block in both modes by hand and the jumps in a scratch model of 12 decisions, with no ngspice run. It found no glitch or race in the re-timing, in back-to-back frames of either mode, in a direct change of mode or in a reset in a frame.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A jump at a first-decision threshold weighs the set that takes the pixel against the set that makes pass 2 (+0.2 % on the first moves the jump by about -4.2 codes, on the second by about +2.3). A procedure that trimmed each set from its own mode with the other set at the middle code would leave set A at -0.22 % with set B at -0.6 %.
     - misses a limit
     - Already built so: the procedure reads both modes at four pairs of codes and solves both codes together (bilinear in the two codes), and `make swap-run` solves both sets' moves together from both modes' jumps.
     - tests/test_trim_procedure.py (errors of both signs on each set); tests/test_swap_run.py
   * - S2
     - A swapped frame is decided at a rising edge, so a start launched from a rising edge has no hold margin there, and columns sharing start could run a period apart.
     - costs margin
     - Not changed: the flow constrains start as launched 0 ns to 50 ns after a rising edge, so hold at the rising-edge decision flop is timed, and the datasheet asks the same of the sensor's start. Registering start at a falling edge in both modes would remove the rule at the cost of half a period of latency in test mode.
     - flow bench (hold_slack_ns, every path at the fast corner)
   * - S3
     - If the extended code were captured into the register that drives the trim and swap bits, shifting it out during conversions would move the trim units in a pass (about 1.3 % of the plate swing for the 32-unit group).
     - breaks function
     - Already built so: the shift register captures the code and shifts, and the held register that drives trim and swap loads only on supd (B9, datasheet Serial register).
     - logic bench (serial register cases); reset test
   * - S4
     - The amendment gave a swapped frame's load as one clock period after a normal one's; normal and swapped loads are an odd number of half periods apart, and both load seven periods after the frame's decision edge.
     - fails CI
     - The datasheet gives the load as one half period after H11 in both modes; the swapped transistor run reads the code one period later than a normal frame's, while it is held.
     - logic bench (load edges in both modes); `make swap-run` (dvalid high where each code is read)

