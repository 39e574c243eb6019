# crag-column

crag-column is a column-parallel 10-bit cyclic ADC on SKY130 for a global-shutter image sensor. Each column converts a 1 V peak-to-peak differential pixel sample at 250 kS/s from a 1.5 MHz clock, within 0.5 mW, and ships as a hard macro with a production gain trim. One 1.5-bit RSD stage with a flip-around MDAC is reused for every bit. Two capacitor sets of equal MIM units take turns around one telescopic-cascode OTA with gain-boosted cascodes, and each set has a 6-bit trim array that adds to its C1 through a bridge capacitor of one unit drawn 1.505 um square (0.67 % more than a unit), so that the trim chosen on the tester cancels both the capacitor mismatch and the OTA's finite gain.

```
 vinp, vinn ───┬──────────────────────────────────────┐
               ▼                                      ▼
         ┌──────────┐       ┌───────┐  outp   ┌───────────────┐ qh, ql
         │ capset A │◀─────▶│       │  outn   │ comparator hi │──────▶ capsets
         └──────────┘ sum,  │  ota  │────────▶│ comparator lo │
         ┌──────────┐ out   │       │         └───────────────┘
         │ capset B │◀─────▶│       │                 ▲ strobe
         └──────────┘       └───────┘                 │
    held digits ha la hb lb     ▲ vbn vbcn vbcp vbp   │
          │                   bias ◀── iref       clockgen ◀── clk
          ▼                                                     │
     ┌──────────┐ first                                          │
     │ adc_ctrl │─────────▶ capsets, ota, comparators            │
     │   (SV)   │◀───────────────────────────────────────────────┘
     └──────────┘──▶ dout[9:0], dvalid
```

The design, its ports and its timing are described in [doc/datasheet.md](doc/datasheet.md). The review of the plan is in [doc/design_review.rst](doc/design_review.rst) and the failures met during design are in [doc/design_notes.md](doc/design_notes.md).

## Results

Every bench that instantiates the MDAC core simulates the extraction of the drawn core (OTA, both capacitor sets and their trim arrays); the bias, the comparators and the clock generator are schematics with estimated wire loads. The real-number model takes every parameter from transistor runs of the same corner, and the trim codes that its rows use are chosen on it by the production trim procedure. `signoff` labels every row of this configuration "on the schematic", because not all of its cells are drawn. The figures below come from the fresh-clone `.ci/run` at commit 0d90d96 (8 cores, empty HOME, nothing else running), whose models configuration met all 22 rows in 8064 s and caught its three planted faults (SIGNOFF PASS); the core's configuration ended SIGNOFF OPEN on its pending settling row. That run took 138 minutes in all, on a machine that ran the unchanged runs 1.7 to 1.9 times slower than the run at 657fc2f, which took 95 minutes with more work (datasheet, Run time; design notes, CI time).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Whole converter after trim, eight DC inputs, deviation from the best-fit line, typical | at most 2 LSB | 0.527 LSB | tt | met |
| Whole converter after trim, eight DC inputs, deviation from the best-fit line | at most 4 LSB | 0.672 LSB | ff_hot | met (0.493 LSB at ss_cold and ss_hot) |
| Model codes against transistor codes on the eight-input test | at most 2 LSB | 1 LSB | ss_cold, ss_hot, ff_hot | met (0 at tt) |
| Interstage gain error of each capacitor set after trim, codes chosen at 27 C and 1.8 V | at most 0.08 % | 0.0469 % | ss_cold | failing at tt with the codes that the production procedure chooses, the trim that ships: there, at 38/45, the model carries set A's gain on a residue +0.339 % and set B's +0.193 % from two (the model bench at tt, extracted core, in the same run: each set's gain at code 32 moved at the designed step; pending, trim_procedure_transistors). The figure is the trim bench's, which takes the trim search's codes and reads set A on its H3 pass and set B on H2 (0.0080 % at tt, 0.0214 % at ss_hot, 0.0324 % at ff_hot) |
| Interstage gain error of each capacitor set after trim, every mismatch sample | at most 0.08 % | 0.0751 % | ss_cold sample 6 | met in all 32 samples; the worst is set B, which with the same codes reads 0.057 % higher at ss_cold than at ss_hot; each sample's codes come from its gain at code 32 at 27 C and the designed step (datasheet, Benches); with the production procedure's codes set A's passes from a residue fail the row at the nominal tt |
| Trim step, the span over 63 codes, as a share of C1 | at most 0.04 % | 0.0391 % | tt | met (0.03874 % to 0.03911 % at the four corners) |
| Trim range, half the span, as a share of C1 either way | at least 1.2 % | 1.2042 % | ss_cold, ss_hot | met (1.2206 % at tt), with the bridge unit drawn 1.505 um square |
| OTA DC gain in the MDAC feedback loop | at least 68 dB | 82.6 dB | ff_hot | met |
| Phase margin of the differential MDAC feedback loop | at least 60 deg | 74.9 deg | ff_hot | met |
| Phase margin of the switched-capacitor common-mode feedback loop | at least 60 deg | 77.3 deg | ss_cold | met |
| Residue within 0.1 mV of final after a 0.5 V differential step | at most 150 ns | 132.4 ns | ss_cold | met (95.6 ns at tt); the 75 ns stretch row is missed |
| Offset sigma of the +Vref/4 and -Vref/4 comparators, 30 samples (no core in the deck) | at most 15 mV | 7.33 mV, 5.70 mV | tt | met (trips found in 4 mV steps) |
| Power at 250 kS/s, logic included | at most 0.5 mW | 0.256 mW | tt | met |
| Input-referred noise, rms, an estimate from .noise (OTA schematic in a MIM network) | at most 300 uV | 264 uV | ff_hot | met |
| Model SNDR, after trim | at least 55 dB | 57.61 dB | ff_hot | met (up to 60.03 dB) |
| Model DNL, after trim | at most 0.9 LSB | 0.692 LSB | tt | met |
| Model missing codes, after trim | none | 0 | every corner | met |
| Logic bench around the model, failed checks | 0 | 0 | | met (25,642 checks) |
| Outputs unknown after reset in Icarus | 0 | 0 | | met |
| Routing, DRC and antenna violations of the logic, stock OpenROAD flow | 0 | 0 | | met |
| Setup slack at the slow corner, hold slack at the fast corner, 5 % derate | at least 0 ns | 48.58 ns, 0.150 ns | | met |

The model's rows take the codes that the production procedure chooses on each corner's model; the trim search's codes and those codes are in the datasheet (Results by corner). The two differ because on the passes from a residue each set's DAC step departs from its gain (set B's by +0.30 %, set A's by -0.18 % at tt, the model bench's frames in the same run), and the procedure, which zeroes the extended code's jumps, sets each DAC step to one (pending, with three attempts in the design notes, Capacitor set). The test mode is built in the logic, the model and the analog blocks. On the extraction a frame's first residue also moves by about 1.2 % of the previous frame's input, which the schematic does not show (design notes, Layout). The crossings and the tolerance run are in the datasheet (Crossings, Conversion tolerance).

## Use

The tools come with the machine: ngspice 45 with Verilator support, Icarus Verilog, Verilator, Yosys, OpenROAD with its stock flow under `$FLOW_HOME`, Magic, Netgen, KLayout, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which the project needs and does not ship. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`.

Convert eight DC inputs with the whole column on transistors at the typical corner, after a trim at 27 C and 1.8 V (both sets measured at the middle code, then the array's designed step), with the extracted core, and the real-number model with the same corner's block parameters converting the same inputs (it builds the logic library and draws the core first; its run at tt took 68 minutes in the fresh-clone `.ci/run` at 0d90d96, beside seven other runs, and 48 minutes in a `signoff sim` with the machine nearly idle):

    make converter

Run the tests: pytest, then `signoff run` on each configuration in `signoff/`:

    make check

`.ci/run` installs the Python packages (pytest, numpy, and matplotlib for the plots) and runs `make check`.

`make flow` takes the logic through the OpenROAD flow alone, `make plots` writes the datasheet's plots from a model run and a settle run at tt (adc/plots.py), and `make corner-table` prints the datasheet's table of every row at every corner from the last `make check` (adc/corner_table.py). Three runs are kept outside CI, and their results are recorded in the datasheet. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (sf and fs at 1.71 V and both temperature ends, and the passives against the transistors), and `make tolerance` converts the eight inputs again with reltol ten times tighter and a 2 ns maximum step and prints the code differences, and `make swap-run` reads the extended code's jumps at both first-decision thresholds in both modes on the transistor column at tt (about 45 minutes on four cores). All three use the configuration `benches/sweeps.toml`, which adds those corners and benches to the sign-off configuration.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit | one SPICE subcircuit a block, the drawn cell mdac_core, and the levels mdac, column and adc |
| benches | ngspice decks, one a bench, and the logic's self-checking bench around the model |
| rtl | control logic, serial trim register, the logic top and the co-simulation wrapper |
| model | real-number model of the column and its converter bench |
| flow | the OpenROAD flow script of the logic, its constraints and timing step |
| adc | Python: command benches, measurements, the production trim procedure, netlist and plot generators |
| tests | pytest, with project-written inputs in tests/cases and planted faults in tests/faults |
| signoff | sign-off configurations of the column (models) and the drawn core (analog), the locked limits and the pending list |
| layout | the Magic script that draws mdac_core, and its picture generator |
| doc | datasheet, design review, design notes |
