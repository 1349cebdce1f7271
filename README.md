# boncolumn

boncolumn is one column of the readout of an automotive camera sensor on IHP SG13G2. A 4T pixel drives a 2.9 mm column line, the column converts the difference between the pixel's reset and signal levels to a 10-bit code, and the code is held in the column for horizontal readout. Correlated double sampling is done twice. The analog CDS auto-zeroes the comparator on the reset level across a 250 fF MIM holding capacitor, and the digital CDS uses a 6-bit hold-and-go counter: it counts from the start of the reset ramp, holds at the reset crossing, resumes at the signal crossing and, on overflow, latches the shared 10-bit global count once. The column counter therefore runs for 64 clocks a line, where an up/down counter would toggle through both ramps. The method follows "A Low Power Dual CDS for a Column-Parallel CMOS Image Sensor" (Cho, Kim and Song), Section III.1.

```
 vdda  vrd                        column line (2.9 mm)               core
   |    |                                 |
 rst_n -| reset (PMOS, well on vdda)  column_load        S1     C_H 250 fF       S2 (auto-zero)
 tx ----| transfer      fd --- follower --- select ---+---o/o-----||-----+------o/o------+
 sel ---| select                                      |                  |              |
 pd  (bench photodiode model)                        ...               -| preamp |------+-- gain stage --> cmp (vddd)
                               ramp (bench) --------------------------- +|        |
                                                                                                |
 clk, windows, global_count[9:0] (bench) -------------------------------------------> column_logic --> code[9:0], valid
```

## Results

The core (C_H, both switches, the preamplifier and the gain stage) is drawn in Magic (`layout/core.tcl`, 12.0 um by 20.2 um) and passes the kit's KLayout DRC and an LVS match in its own configuration, `signoff/core.toml`. Every bench that instantiates the core simulates its extraction (capacitance only). The pixel, the column load and the bench parts are schematics with estimated wire loads. The noise estimate stays on the schematic with the core's estimated wire loads, because it reaches inside the comparator loop.

Both columns come from `signoff sim signoff/boncolumn.toml BENCH --corner CORNER --samples 0` runs of the named bench at each corner on 2026-12-22 (`--samples 30` for dark), the auto-zero settling from `signoff run signoff/core.toml`, and the power from the whole `signoff run` of `.ci/run` on a clean clone, all the same day. Corners are those of the specification: tt (3.3 V, 27 C), ss_hot (3.135 V, 125 C), ss_cold (3.135 V, -40 C) and ff_hot (3.465 V, 125 C).

| Row | Limit | tt | Worst corner | Core | Bench |
|---|---|---|---|---|---|
| Dark code | at most 3 LSB | 2 | 2 | extracted | conversion |
| 100 mV step code against the measured step | within 2% | +0.22% (code 205 for 101.3 mV) | +0.54% (ss_cold) | extracted | conversion |
| Dark-code sigma, 30 samples | at most 0.7 LSB | 0.0034 | 0.0094 (ss_hot) | extracted | dark |
| Auto-zero settling to 0.25 LSB | at most 1.0 us | 0.569 | 0.629 (ss_hot) | extracted | autozero |
| Auto-zero loop phase margin | at least 60 deg | 86.4 | 85.9 (ff_hot) | extracted | stability |
| Temporal noise at 125 C, estimate | at most 0.8 LSB | 0.55 | 0.56 (ff_hot) | schematic | noise |
| Column power, full-scale line | at most 30 uW | 23.85 | tt only | extracted | power |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | no corners | | logic |

The power bench runs one full-scale line with the logic as its synthesised gate netlist on the kit's cell transistors. The 23.85 uW comes from the `signoff run` of `.ci/run` on a clean clone on 2026-12-22, with the deck's trapezoidal integration. The same line under gear integration at trtol 3 (`signoff sim`, tt, the same day) gave 22.97 uW: the pixel follower and column load 7.46 uW, the preamplifier 4.97 uW, the gain stage 1.04 uW, the clock-gated logic 7.64 uW, and the clock and global count pins that the column loads 1.87 uW, with a full-scale code of 842. The two methods differ by 0.9 uW, which the design notes record.

The noise figure is an estimate: `.noise` of the follower, column load and comparator chain at the operating point of a conversion, shaped by the CDS filter over the dark line's 1.85 us between the two decisions, plus kTC of C_H (148 uV at 125 C). ngspice devices are silent in a transient run, so no transient noise was simulated. A full-scale line, whose decisions lie 11.45 us apart, reads 0.78 to 0.87 LSB, which the bench prints beside the read noise.

The project's own rows and goals hold the design review's figures. At every corner the held state that each line bench sets takes hold, a column whose comparator has tripped before the reset ramp falls sets reset_miss and a normal one does not, the dark column's unquantised code is 1.50 LSB or more (black level), the FD droop between the crossings is 0.42 LSB or less, the FD peak stays 0.36 V or more below vdda, and a step about 480 mV below the reset level converts within 0.65% of the step measured in the same run (`full_scale`). The dark code's sigma with the rounding of its two crossings, sqrt(sigma^2 + 1/4), is held to 0.7 LSB as a goal.

Rows not yet met or built stand in `signoff/pending`, which CI prints: the model rows (INL and the model's agreement), the logic's flow rows, and the second circuit fault, which moves a figure of the model.

## Use

On a fresh machine of the project's kind, from the repository root:

```
make convert      # builds the logic and converts a dark and a 100 mV row at typical, printing the codes
.ci/run           # installs what it needs, builds, runs the sign-off and the tests
```

`make test` runs the short tests of the project's scripts alone. `make layout` draws the core into `build/layout/core.gds`, and `scripts/plot_core_layout.py` (run with `$PYTHON_EXE`, which has the klayout module) makes `doc/core_layout.png` from it. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, outside CI, and the design notes record its results.

## Sign-off

The project needs `signoff`, the sign-off tool installed on its machines. CI runs `signoff run` whole on each configuration in `signoff/`, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a file: pixel, column_load, cds, preamp, gain_stage, core and channel |
| `layout/` | The Magic script that draws the core from the kit's device generators |
| `rtl/` | The column logic in SystemVerilog and its Icarus testbenches |
| `benches/` | ngspice decks and bench parts (photodiode model, column line, references, line timing, ramp), and the d_cosim wrappers |
| `scripts/` | Yosys synthesis, the gate netlist writer, the global count stimulus and the core's layout plot |
| `signoff/` | The sign-off configurations of the channel and of the drawn core, the copy of the locked limits, the list of open items, and the corners of the crossing runs |
| `doc/` | The design review table, the design notes and the plot of the drawn core |
| `tests/` | Tests of the scripts, their cases, and the planted faults |
