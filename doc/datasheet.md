# crag-column datasheet

crag-column is one column of a global-shutter image sensor readout: a 10-bit cyclic ADC on SKY130 that converts a 1 V peak-to-peak differential pixel sample at 250 kS/s from a 1.5 MHz clock. One 1.5-bit RSD stage is reused for every bit. Its flip-around MDAC has one telescopic-cascode OTA and two capacitor sets that take turns, so that while set A amplifies the residue, set B samples it, and in the next half period the roles swap. Each set carries a 6-bit binary trim array that adds to its C1 through a one-unit bridge capacitor. The trim codes are chosen once on the tester at 27 C and 1.8 V and cancel both the C1/C2 mismatch and the OTA's finite gain, so that every pass has a gain of two. Column-to-column mismatch shows as fixed-pattern noise, so every capacitor is built of one unit of cap_mim_m3_1, 1.5 um by 1.5 um.

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | in | pixel sample, 1 V peak-to-peak differential, common mode vcm +- 50 mV |
| vrefp, vrefn | in | references, 1.15 V and 0.65 V (Vr = 0.5 V) |
| vcm | in | common-mode reference, 0.9 V |
| iref | in | 5 uA sunk into the column |
| clk | in | 1.5 MHz clock |
| rst_n, start | in | asynchronous reset, frame start |
| trima0 to trima5, trimb0 to trimb5 | in | trim codes of sets A and B |
| dout0 to dout9, dvalid | out | conversion result, and its valid flag |
| vdda, vssa, vddd, vssd | supply | 1.71 V to 1.89 V, analog and digital |

## Conversion

A frame is six clock periods, twelve half periods H0 to H11, and starts at the rising edge after `start` is seen high at a falling edge. Phase ph1 follows the clock's high half and ph2 its low half, with a non-overlap gap between them. The early phases ph1e and ph2e fall before ph1 and ph2 and open the top-plate switches first. The comparators strobe once in every half period, after the early phase falls and before the late phase falls. The late phase falls 9 ns (ff_hot) to 21 ns (ss_hot) after the strobe ends, so that the OTA has recovered from the comparators' kick before the amplifying set lets go of its inputs. The next phase rises 19 ns (ff_hot) to 35 ns (ss) after the clock edge (clockgen bench, schematic).

| Half period | Phase | Set A | Set B | OTA | Decision at its end |
|---|---|---|---|---|---|
| H0 | ph1 | samples the pixel | spare pass with a zero decision | reset to vcm | d1, from the pixel |
| H1, H3 ... H9 | ph2 | amplifies with d1, d3 ... d9 | samples the residue | in feedback | d2, d4 ... d10 |
| H2, H4 ... H10 | ph1 | samples the residue | amplifies with d2, d4 ... d10 | in feedback | d3, d5 ... d11 |
| H11 | ph2 | amplifies with d11 | samples the residue | in feedback | d12 (extended code) |

The residue follows r(k) = 2 r(k-1) - d(k) Vr with r(0) the pixel and d in {-1, 0, +1} from thresholds at +-Vr/4. The raw code is D = sum of d(k) 2^(11-k) for k = 1 to 11, and dout = (D + 2048) >> 2. Eleven decisions for ten bits keep the last comparator's threshold error out of the output.

The OTA is reset in ph1 of H0. Its inputs and outputs are tied to vcm, so that a residue that saturated in the previous conversion (an over-range pixel) leaves no charge behind. The floating bridge node of each set is reset to vcm while ph1e is high in H0. Set B's switches follow ph1 in H0 as in any other ph1 half period, but its DAC takes the zero decision there. With the decision held from the previous frame, its DAC switches opened at vrefp and vrefn just as the OTA reset let go, and left about 100 uV of the previous d12 on the next r1.

The logic drives one level, `first`, which rises at the falling edge that begins the half period before H0 and falls at the falling edge that ends H0. Each block that uses it re-times it in a kit latch that is transparent in ph2, and gates the latched level with its own phase, so that it acts in H0 only and no logic or bridge delay can race a sampling edge.

Each set latches the comparators' outputs while it samples and holds them while it amplifies. The held digits drive the set's DAC switches through gates, with no path through the logic, and they are also what the logic captures: set A's at the rising edges that end H1, H3 ... H11 and set B's at the falling edges that end H2 ... H10. The DAC and the code therefore use one latched digit. dout and dvalid load at the falling edge one half period after H11, whether or not another frame starts, and dvalid stays high for twelve half periods.

## Blocks

| Block | File | Function |
|---|---|---|
| bias | circuit/bias.spice | cascode mirrors from the reference current |
| ota | circuit/ota.spice | telescopic cascode with gain-boosted NMOS cascodes, fully differential, switched-capacitor CMFB, H0 reset |
| capset | circuit/capset.spice | C1, C2, bridge and trim array for both halves, switches, decision latch |
| comparator | circuit/comparator.spice | dynamic latch with a capacitive threshold at (refp - refn)/4, input select, SR hold latch |
| clockgen | circuit/clockgen.spice | non-overlapping phases, early phases, comparator strobe |
| mdac_core | circuit/mdac_core.spice | ota, set A (samples in ph1) and set B (samples in ph2), drawn as one cell |
| mdac (level) | circuit/mdac.spice | bias and mdac_core, with the core's loop-break ports joined |
| column (level) | circuit/column.spice | mdac, both comparators and the clock generator |
| adc (level) | circuit/adc.spice | column with the control logic in d_cosim behind kit buffers |
| adc_ctrl | rtl/adc_ctrl.sv | half-period sequencer, digit capture, RSD sum |

### Capacitor set

Each half of a set has C1 = 39u and C2 = 39u. The bridge capacitor Cb = 1u joins the summing side to the bridge node T, and the trim array of 1u, 2u, 4u, 8u, 16u and 32u hangs from T. A unit whose bit is set follows C1's bottom plate in both phases, and an unset one sits at vcm. The trim adds Cb n u / (Cb + 63u + Cp) to C1, with Cp the parasitic on T (45.4 fF in the drawn core, of which 24 fF couples to its own trim plates). C2 carried a half unit more (two units in series) until the core was drawn, to put a gain of two at the middle of the trim span; the drawn core puts 14.8 fF of top-plate wiring onto C2 against 15.2 fF onto C1, and 2.4 fF (p) and 4.5 fF (n) from each summing node to its own output against 1.0 fF to the other, which does that part instead (design notes, Layout). The schematic carries these as wire estimates.

| Item | Value |
|---|---|
| unit u | cap_mim_m3_1, 1.5 um x 1.5 um, 5.45 fF at tt |
| C1, C2 | 39u, 39u |
| Cb, trim array | 1u, 1u 2u 4u 8u 16u 32u |
| units in the MDAC | 572, and 164 dummies |

### OTA

The OTA is a fully differential telescopic cascode with an lvt NMOS input pair (w=40 l=1), a tail of 19 units of the bias reference device, and a switched-capacitor CMFB whose sense and refresh capacitors are three MIM units each. Each NMOS cascode has a gain booster, a PMOS-input amplifier that holds the input pair's drain on a reference about 0.2 V above the tail and drives the cascode gate. The boosters raise the large-signal gain over +-0.26 V a side to 82.7 dB or more at every corner, so that 1/(A beta) moves by under 0.01 % between the trim point and any corner (loop bench, signoff sim at the four corners, schematic). The OTA draws 104 uA at tt.

| Figure (loop and booster benches, signoff sim at 9b0572b, schematic core) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| DC gain, dB | 89.0 | 91.1 | 86.6 | 83.5 |
| large-signal gain over +-0.26 V a side, dB | 88.3 | 90.1 | 84.0 | 82.7 |
| 1/(A beta), % | 0.0088 | 0.0071 | 0.0144 | 0.0166 |
| differential loop margin, deg | 80.7 | 84.7 | 83.2 | 79.3 |
| common-mode loop margin, deg | 80.0 | 80.4 | 81.6 | 81.1 |
| differential crossover, MHz | 22.9 | 26.9 | 20.4 | 20.3 |
| booster loop margin, deg (booster bench) | 74.1 | 73.3 | 74.6 | 74.6 |
| booster crossover, MHz (booster bench) | 25.4 | 27.4 | 22.9 | 23.3 |

The loop bench breaks the differential loop between the core's ports otap and otan (the OTA outputs) and outp and outn (the capacitor sets' output lines), and the common-mode loop between cmr and vcmfb (either end of the CMFB filter resistor into the tail gate). The level above joins each pair, so the break costs nothing in use and lets the same bench measure the extracted core. The booster loops are measured in a copy of the OTA that make writes from the cell with each cascode gate cut off its booster output, because the drawn cell has no break inside it.

### Comparator

Each input node of the dynamic latch carries a signal capacitor and a reference capacitor a quarter of its size. In H0, while ph1e is high, the input nodes are reset to vcm with the outer plates at vcm. The reference capacitors then move to the references, which places the trip point at (refp - refn)/4 by a capacitor ratio, and the signal capacitors move to the pixel for the rest of H0 and to the residue afterwards. The second comparator has refp and refn swapped and trips at -Vr/4. The latch's outputs set an SR hold latch of two nand2_1 through buffers, and the hold latch drives the digit line through a buf_2: the line crosses the drawn core to both capsets and carries 139 fF to 158 fF in the extraction.

### Control logic

The logic counts clock periods of a frame with posedge flops and keeps the digits in two register files, one written at rising edges (set A's digits) and one at falling edges (set B's). `first` is a negedge flop. The result is the difference of the plus and minus digit bits, formed at the load, so no register is written from both edges. In ngspice the logic runs through d_cosim as a Verilator library, with adc_bridge inputs at vddd/2 and dac_bridge outputs followed by kit buffers. For the power bench it is the synthesised sky130_fd_sc_hd netlist on transistors (254 cells, 55 flops).

| d_cosim vector | Bits, most significant first |
|---|---|
| input din[6:0] | clk, rst_n, start, ha, la, hb, lb |
| output dout_vec[24:0] | first, dout[9:0], dvalid, dext[12:0] |

## Layout

The MDAC core, `mdac_core`, is drawn by `layout/mdac_core.tcl`, a Magic script that places the kit's device generators and logic cells and wires them with straight runs (`make layout` writes build/layout/mdac_core.gds). One capset cell is placed twice beside each other and the OTA below them, with a wiring channel between. In each half of a capset, C1 and C2 are interleaved in an 8 by 10 checkerboard inside a ring of dummy units tied to vssa; of the two cells that the checkerboard leaves in its lowest row beside the centre, one holds the bridge unit and one a dummy, and the trim array sits beside the checkerboard. The bridge unit sits among C1 and C2 rather than with the trim units, so that the top plates' net reaches the wiring channel outside the trim bits' tracks; the top plates' bus lies below the trim bits' buses between vssa shields, and a vssa stub runs beside the summing node's stub in the switch row (design notes, Layout). The two halves are mirrored about the differential axis, with the set's kit logic cells between them on their own substrate tie. In the OTA the input pair and the loads are interleaved in ABBA order, the tail is 19 separate units, and both device rows have guard rings. The summing, output and input buses run between vssa shield tracks. Every port is labelled on metal in the top cell. doc/mdac_core_layout.png is written by `make layout-png` (layout/picture.py). The areas, DRC and LVS below come from `signoff run signoff/mdac_core.toml` in the fresh-clone `.ci/run` at 79ca092.

| Cell | Area | DRC | LVS |
|---|---|---|---|
| mdac_core | 178,900 um2 | 0 errors (KLayout deck and Magic's full rules) | match |
| capset | 38,305 um2 | 0 errors | match |
| ota | 23,695 um2 | 0 errors | match |

The capacitances below come from the extraction of the core as drawn at this commit (`signoff run signoff/mdac_core.toml --only pex`, which extracts the three cells from the one GDS); the other figures name their runs. The configuration `signoff/mdac_core.toml` (kind analog) checks DRC and LVS of the three cells and holds the core's settling row. Because the bias, clock generator and comparators that the settle bench runs around the core are not drawn, `signoff run` cannot judge that row there (pending), so that configuration runs no bench, and the models configuration judges the same settle bench on the same extraction for its settling row. The models configuration `signoff/cyclic_adc.toml` gives mdac_core its layout (parasitics "c"), so that every bench that instantiates the core (trim, converter, loop, settle, power) simulates the extraction, with the other blocks as schematics.

Three faults of the first drawing were found on its extraction and mended (design notes, Layout): the comparator's hold latch could not drive the 139 fF to 158 fF of digit line across the core; the trim bits had 0.3 fF to 2.0 fF to the top plates and the summing nodes, up to nine times a bit's own share; and each summing node's coupling to the outputs, which is never switched, makes set A's pixel pass read about 0.5 % below the passes that start from a residue. The couplings from the summing nodes to the outputs remain, and so does a memory of the previous frame that the schematic does not show (design notes, Layout).

| Net (each half) | Extracted | Schematic estimate |
|---|---|---|
| summing node (sump, sumn) | 140.5 fF and 142.1 fF, of which 94 fF to 96 fF to vssa | 8 fF |
| summing node to its own output (outp and otap, outn and otan) | 2.4 fF (p), 4.5 fF (n) | 3.5 fF |
| summing node to the other output | 1.0 fF | 1.0 fF |
| OTA output (otap, otan) | 139.1 fF and 152.9 fF | 10 fF |
| output line (outp, outn) | 105.9 fF and 107.0 fF | 15 fF |
| top plate | 64.5 fF (15.2 fF to bottom1, 14.8 fF to bottom2) | 10 fF, 15 fF, 15 fF |
| top plate or summing node to any trim bit | below Magic's extraction threshold | none |
| bridge node | 45.4 fF, of which 24.3 fF to its own trim plates and 11.3 fF to vssa | 7 fF |

## Verification

Every row of the specification is judged by `signoff run signoff/cyclic_adc.toml` at tt, ss_cold, ss_hot and ff_hot. The MDAC core is simulated from its extraction in every bench that instantiates it (trim, converter, loop, settle, power); the bias, comparators and clock generator, and the OTA alone in the booster and noise benches, are schematics with estimated wire loads. The benches feed the column through 2 kOhm for the pixel and 100 Ohm for the references, with 1 ns clock edges. The converter's conversion deck and the settle bench integrate with gear: under the trapezoidal rule a held kit latch flipped in one time step at ss_cold and turned -126 mV into 400 instead of 383. The trim, search and comparator decks stay on the trapezoidal rule, because under gear with their longer steps a comparator failed to resolve in some mismatch samples (design notes, Converter).

| Bench | Kind | What it does |
|---|---|---|
| converter | command (adc/converter.py) | trim search at 27 C and 1.8 V with the corner's process and mismatch, then the whole column with the logic in d_cosim starts from a supply ramp (supplies and references from zero over 2 us, clock running, reset released at the ramp's end) and converts a full-scale pixel and eight DC inputs back to back at the corner; INL from the best-fit line, the time to the first valid code and the full-scale frame's code |
| trim | command (adc/trim.py) | codes 0 and 63 for both sets at 27 C and 1.8 V, the code each set needs from the line through them, then the chosen codes at the corner; gains from a +40 mV frame and a -40 mV frame that both follow a +40 mV frame, so that the extracted core's memory of the previous frame leaves their difference alone; the untrimmed figure is the chosen code's gain moved to code 32 along the line found at 27 C; step and range for every run, mismatch samples included, and the capacitance on the bridge nodes read from the simulated netlist |
| loop | deck | the MDAC core with set A amplifying and set B sampling, the comparators on the residue lines; DC gain, large-signal gain over +-0.25 V and +-0.26 V a side, 1/(A beta) and its drift from 27 C and 1.8 V, differential and common-mode loop margins by Tian's method at the core's loop-break ports, with set B at the middle code (heaviest load) and at code 0 (lightest) |
| booster | deck | loop gain of each gain booster by Tian's method, in a copy of the OTA that make writes with the cascode gates cut off the booster outputs, in an amplify network of MIM units; run with `signoff sim`, as no row uses it |
| settle | deck | a warm-up frame, then pixels of +0.5 V and -0.5 V and of +40 mV and -40 mV; settling of set A's residue from the bench clock edge to the last exit from 0.1 mV of its final value, and the residue check of set B against its own gain from the small frames |
| comparator | deck | trip points of both comparators from ramps of the residue in 2 mV steps, one step a half period, 30 mismatch samples |
| comparator_pixel | deck | trip points of the first decision through the pixel path at a 0.85 V common mode; no row uses it, so `signoff run` skips it and it runs with `signoff sim` |
| noise | deck | `.noise` of the OTA in the amplify network referred to the input, with the sampled 2kT/(C1 + C2); an estimate |
| power | deck | the column with the synthesised logic on kit transistors, the first frame after start at 250 kS/s; bias current and references counted apart |
| clockgen | deck | phase gaps, early-phase lead, strobe position and width, recovery from the strobe's end to the late phase's fall; run with `signoff sim`, as no row uses it |
| reset | command (adc/reset_test.py) | the logic's reset case in Icarus; outputs still unknown after reset |

The trim and converter commands check that every ngspice run they make draws the same mismatch sample, by comparing the value of two capacitor units of the comparators, and print the temperature each run used. Every run simulates what it reports, and no bench reads another's results.

### Run time

No bench reuses another run's results. The fresh-clone `.ci/run` at 79ca092, the first with the extracted core in every column bench, took 66 minutes on 8 cores (the models configuration's benches 3817 s); the one at ec769ea, with the schematic core, took 48 minutes (pytest, the models configuration's benches in 1922 s, then the core's configuration in about 13 minutes, all of it the settle bench). Simulating the extracted core costs 2.2 to 2.5 times the schematic's CPU in every column deck (design notes, CI time), and the trim bench now takes 12 frames where it took 8, so the models configuration's CPU roughly doubles. Against that, the converter bench starts first, and the core's configuration runs no bench (its settling row is judged on the same extraction in the models configuration). CPU time of single runs, from the file times of `signoff sim` runs with seven to nine runs sharing the 8 cores:

| Bench | Corner | Schematic core (CI at ec769ea) | Extracted core (signoff sim at 79ca092's circuits) |
|---|---|---|---|
| trim (search and held codes) | tt | 2.9 min (8 frames) | 10.7 min (12 frames) |
| settle | tt | 6.0 min | 13.2 min |
| loop | tt | 1.3 min | 1.2 min |
| converter (search and conversion) | tt | 15.3 min | 29.0 min (CI at 79ca092) |
| power | tt | 5.7 min | not run alone |
| comparator, one mismatch sample | tt | 1.5 to 2.4 min | (no core in the deck) |

### Crossings

`make crossings` runs each block's shortest bench at the crossings of the specification's ranges. The figures below come from one `signoff sim` of benches/sweeps.toml with the circuits of 91a7cb5 (gear integration, the comparator's digit-line buffer), on the schematic, with 4 cores while the CI run of the same commit shared the machine. Figures that break a limit are marked. The first-decision threshold through the pixel path at 0.85 V and 0.95 V common mode at ss_cold was not run.

| Crossing | Process, supply, temperature, passives | OTA DC gain, dB | Wide-swing gain, dB | Differential margin, deg | Common-mode margin, deg |
|---|---|---|---|---|---|
| sf_cold | sf, 1.71 V, -20 C | 88.2 | 87.3 | 81.0 | 79.3 |
| sf_hot | sf, 1.71 V, 85 C | 83.8 | 81.5 | 80.9 | 81.5 |
| fs_cold | fs, 1.71 V, -20 C | 89.9 | 89.0 | 81.4 | 76.7 |
| fs_hot | fs, 1.71 V, 85 C | 84.2 | 82.4 | 80.8 | 81.5 |
| ss_passives_low | ss, 1.71 V, -20 C, res and cap low | 83.0 | 82.3 | 79.8 | 74.0 |
| ff_passives_high | ff, 1.89 V, 85 C, res and cap high | 93.5 | 85.0 | 81.9 | 80.9 |

| Crossing | Trimmed gain error, % (at most 0.08) | Trim step, % | Trim range, % (at least 1.2) | Settling, ns (at most 150) | Comparator trips, mV | Decision, ns |
|---|---|---|---|---|---|---|
| sf_cold | 0.029 | 0.0388 | 1.192 (missed) | 74.5 | +124.0 / -124.0 | 2.36 |
| sf_hot | 0.073 | 0.0388 | 1.192 (missed) | 117.2 | +124.0 / -124.0 | 2.06 |
| fs_cold | 0.086 (missed, set B) | 0.0390 | 1.220 | 62.2 | no trip found (missed) | none |
| fs_hot | 0.087 (missed, set B) | 0.0390 | 1.220 | 73.2 | +126.0 / -124.0 | 2.57 |
| ss_passives_low | 0.043 | 0.0388 | 1.184 (missed) | 69.9 | +126.0 / -124.0 | 2.87 |
| ff_passives_high | 0.033 | 0.0390 | 1.195 (missed) | 212.8 (missed) | +124.0 / -124.0 | 2.27 |

Three crossings break a block, and none is mended yet (design notes, Crossings):

- ff_passives_high: set A's residue settles with a slow tail of about 40 ns time constant (2.4 mV at 80 ns, 0.14 mV at 200 ns), so the last exit from 0.1 mV comes at 212.8 ns.
- fs_cold and fs_hot: set B's gain after trim is 0.086 % and 0.087 % high at 1.71 V, with code 40 chosen at 27 C and 1.8 V where the nominal corners choose 34 to 36; set A's is within 0.009 %.
- fs_cold: in the comparator bench neither comparator's output rose during its ramp, so no trip point was found, while the settle and trim benches at fs_cold took the expected digits from the same comparators. The sweep ran the comparator bench under gear, which stalled a deciding comparator in some mismatch samples at tt as well (design notes, Converter); the bench is back on the trapezoidal rule and fs_cold was not rerun.

The clock generator bench finished at sf_cold and sf_hot. At fs_cold, fs_hot, ss_passives_low and ff_passives_high it had run 3 to 6 CPU-minutes without finishing and was stopped to leave the machine to CI, so those four are not recorded; why it runs so long there is not found.

### Conversion tolerance

`make tolerance` converts the eight inputs again with reltol ten times tighter and a 2 ns maximum step and prints the largest code difference. It was started at ss_cold only, with the circuits of 91a7cb5: the sign-off conversion gave 563, 51, 205, 383, 460, 640, 819 and 972 for +50, -450, -300, -126, -50, +126, +300 and +450 mV (INL 0.549 LSB), and the tight conversion was stopped unfinished to leave the machine to CI, so no difference is recorded. The case this check was made for, -126 mV converting to 400 at ss_cold, was a kit latch flipped by the trapezoidal rule; under gear integration the same deck converts it to 383 (design notes, Converter).
