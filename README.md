# boncolumn

boncolumn is one column of the readout of an automotive camera sensor on IHP SG13G2. A 4T pixel drives a 2.9 mm column line, the column converts the difference between the pixel's reset and signal levels to a 10-bit code, and the code is held in the column for horizontal readout. Correlated double sampling is done twice. The analog CDS auto-zeroes the comparator on the reset level across a 250 fF MIM holding capacitor, and the digital CDS uses a 6-bit hold-and-go counter: it counts from the start of the reset ramp, holds at the reset crossing, resumes at the signal crossing and, on overflow, latches the shared 10-bit global count once. The column counter therefore runs for 64 clocks a line, where an up/down counter would toggle through both ramps. The method follows "A Low Power Dual CDS for a Column-Parallel CMOS Image Sensor" (Cho, Kim and Song), Section III.1.

```
 vdda  vrd                        column line (2.9 mm)               core
   |    |                                 |
 rst_n -| reset (PMOS, well on vdda)  column_load        S1     C_H 250 fF       S2 (auto-zero)
 tx ----| transfer      fd --- follower --- select ---+---o/o-----||-----+------o/o------+
 sel ---| select                                      |                  |              |
 pd  (bench photodiode model)                        ...               -| preamp |------+-- gain stage --> cmp (vddg)
                               ramp (bench) --------------------------- +|        |
                                                                                                |
 clk, windows, global_count[9:0] (bench) -------------------------------------------> column_logic --> code[9:0], valid
```

## Results

The core (C_H, both switches, the preamplifier and the gain stage) is drawn in Magic (`layout/core.tcl`, 12.0 um by 20.8 um, with a TopMetal2 shield on vss over C_H) and passes the kit's KLayout DRC and an LVS match in its own configuration, `signoff/core.toml`. Every bench that instantiates the core simulates its extraction (capacitance only). The pixel, the column load and the bench parts are schematics with estimated wire loads. The Python model (`model/channel.py`) takes its parameters from runs of the extracted core that its own bench makes at each corner. The column logic goes through the kit's stock OpenROAD flow (`make flow`) with no buffer on its free-running clock, and the power bench simulates the routed netlist on the kit's cell transistors with each net's extracted capacitance.

`doc/datasheet.rst` is the reference manual, with every figure at each corner and the run that made it. Every line bench converts its columns in a row of 1280, with the other 1279 columns on every shared line, and every supply and return reaches the columns through its line along the row, with the rest of the row's logic current from a bench model. The gain stage runs from a quiet 1.2 V line of its own (vddg, vssg), and the logic from vddd and vssd. The table gives the specification's rows at their worst corner, from the whole `signoff run signoff/boncolumn.toml` of 2026-12-24 and, for the column power, `signoff sim signoff/boncolumn.toml power` of the same day.

| Row | Limit | tt | Worst corner | Source | Bench |
|---|---|---|---|---|---|
| Dark code, in the row | at most 3 LSB | 2 | 3 (ss_cold) | extracted core | conversion |
| 100 mV step code against the measured step, in the row | within 2% | -0.32% | +0.64% (ss_hot) | extracted core | conversion |
| Dark-code sigma, 30 samples, in the row | at most 0.7 LSB | 0.047 | 0.054 (ss_hot) | extracted core | dark |
| Auto-zero settling to 0.25 LSB | at most 1.0 us | 0.564 | 0.618 (ss_hot) | extracted core, 40 kohm column | autozero |
| Auto-zero loop phase margin | at least 60 deg | 87.0 | 86.4 (ff_hot) | extracted core | stability |
| Temporal noise at 125 C, estimate | at most 0.8 LSB | 0.57 | 0.59 (ff_hot) | schematic | noise |
| Column power, full-scale line, routed logic, with the bias masters' share | at most 30 uW | 26.7 | tt only | extracted core, routed logic | power |
| INL over 1024 codes, column-referred | at most 1 LSB | 0.12 | 0.16 (ss_hot) | model | model |
| Model against transistors, 100 mV step code | at most 4 LSB | 0 | 1 (ss_cold) | model, extracted core | model |
| Worst setup and hold slack, slow and fast, 5% derate | at least 0 ns | 0.000, 0.129 (see the datasheet) | no corners | routed logic | flow |
| Routing and antenna violations | none | 0 | no corners | routed logic | flow |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | no corners | RTL, gates, routed | logic |

Analog gains of 2, 4 and 8 come from the ramp's slope alone, with the ramp's top, the windows' shift, the signal ramp's head start and the pedestal of each gain in `benches/ramp_settings.sp`. The specification's rows stay at unity gain, and the project's own rows judge the other gains at every corner: the step and full-scale codes, the black level, the dark code above the pedestal, the reset crossing's margin in its window, and the INL and the model's agreement at tt and ss_hot. The datasheet's section Analog gain gives the table and what is not met.

The noise figure is an estimate from `.noise` plus kTC of C_H, since ngspice devices are silent in a transient run. The project's own rows and goals hold the design review's figures: the held state that each line bench sets, the early-crossing flag, the black level (1.95 LSB or more), the FD droop (0.40 LSB or less, and a dark pixel's own FD drift on its column, 0.39 LSB or less), the FD peak margin, a full-scale step's code (within 0.49%), the power line's code (within 0.22%) and flags, the cells on the free-running clock net (2, the two clock gates), and the dark code's sigma with the rounding of its crossings. The `row` bench holds the conversion rows after a full-scale and after a dark row, with the rest of the row at full scale and with the rest crossing about 15 LSB before a 100 mV column, and its goals bound the row change (0.001 LSB at most), the streak that a bright rest of the row leaves on a dark column (0.095 LSB at most) and on a 100 mV column (0.040 LSB at most), and the 100 mV column's shift when the rest crosses before it (0.169 LSB at most), each at 0.25 LSB, and the static drop of each supply and return at mid-row (at most 5 mV on the analog and gain-stage lines, 12 mV on the logic's). The datasheet's section Integration in the row gives the bias network and ramp drive that the column needs on a chip, and its section Layout says what may run over the slice.

A full-scale pixel's temporal noise at 125 C, 0.91 to 1.04 LSB, misses the project's goal of 0.8 LSB, and at 8x and ss_hot the model's INL, 1.11 LSB, misses the project's 1 LSB, so `signoff run signoff/boncolumn.toml` ends SIGNOFF OPEN with both listed in `signoff/pending`, which CI prints. The list also holds the findings of the design review that are not built yet (the logic tile at the slice's pitch, and the whole slice).

## Use

On a fresh machine of the project's kind, from the repository root:

```
make convert      # builds the logic and converts a dark and a 100 mV row at typical, ending with the dark code, the step code and the measured step
.ci/run           # installs what it needs, builds, runs the sign-off and the tests
```

`make test` runs the short tests of the project's scripts and the model alone. `make flow` takes the column logic through the stock OpenROAD flow into `build/flow`, and `make model-record` runs the model bench at every gain and corner and then its transistor line for eight more column steps, writing `build/model_record/summary.csv`. `make gain-record` runs the dark bench's 30 mismatch samples at 8x at every corner and the conversion and full-scale benches at 8x at the crossing corners, and prints the reset crossing's spread. The plots in `doc/` are made by `scripts/plot_*.py` from named runs, and the datasheet gives each command. They need matplotlib, which `requirements.txt` lists. `make layout` draws the core into `build/layout/core.gds`, and `scripts/plot_core_layout.py` (run with `$PYTHON_EXE`, which has the klayout module) makes `doc/core_layout.png` from it. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, outside CI, and the design notes record its results. `make power-whole` runs the power line with the analog blocks and the routed logic on transistors in one run, the reference for the power bench's two parts.

## Sign-off

The project needs `signoff`, the sign-off tool installed on its machines. CI runs `signoff run` whole on each configuration in `signoff/`, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a file: pixel, column_load, cds, preamp, gain_stage, core and channel |
| `layout/` | The Magic script that draws the core from the kit's device generators |
| `rtl/` | The column logic in SystemVerilog and its Icarus testbenches |
| `flow/` | The OpenROAD flow's configuration, constraints, hooks and the timing script of the flow bench |
| `model/` | The Python model of the channel |
| `benches/` | ngspice decks and bench parts (photodiode model, column line, the rest of the row, the bias network, the row's supply and return lines, line timing, ramp), the row bench's lines, the power bench's two parts and its whole-line reference, and the d_cosim wrappers |
| `scripts/` | Yosys synthesis, the gate netlist writer for the synthesised and the routed logic, the global count stimulus, the power bench, the model bench and its record, the row bench, and the plots |
| `signoff/` | The sign-off configurations of the channel and of the drawn core, the copy of the locked limits, the list of open items, the corners of the crossing runs, and the longer records outside CI |
| `doc/` | The datasheet and its plots, the design review table and the design notes |
| `tests/` | Tests of the scripts, their cases, and the planted faults |
