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

All figures are from the schematic with the kit's device models. The tt column comes from `signoff sim signoff/boncolumn.toml BENCH --corner tt --samples 0` runs of the named bench on 2026-12-22, and the worst corner from the whole `signoff run` of `.ci/run` on a clean clone the same day (dark_sigma with its 30 fixed-seed samples at each corner). Corners are those of the specification: tt (3.3 V, 27 C), ss_hot (3.135 V, 125 C), ss_cold (3.135 V, -40 C) and ff_hot (3.465 V, 125 C).

| Row | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| Dark code | at most 3 LSB | 1 | 2 (ss_cold) | conversion |
| 100 mV step code against the measured step | within 2% | +0.08% (code 206 for 102.4 mV) | +0.40% (ss_cold) | conversion |
| Dark-code sigma, 30 samples | at most 0.7 LSB | 0.040 | 0.073 (ss_cold) | dark |
| Auto-zero settling to 0.25 LSB | at most 1.0 us | 0.567 | 0.625 (ss_hot) | autozero |
| Auto-zero loop phase margin | at least 60 deg | 89.5 | 89.1 (ff_hot) | stability |
| Temporal noise at 125 C, estimate | at most 0.8 LSB | 0.54 | 0.56 (ff_hot) | noise |
| Column power, full-scale line | at most 30 uW | 22.9 | tt only | power |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | no corners | logic |

The power bench runs one full-scale line (code 871) with the logic as its synthesised gate netlist on the kit's cell transistors. Of the 22.9 uW, the pixel follower and column load take 7.4 uW, the preamplifier 5.0 uW, the gain stage 1.1 uW, the clock-gated logic 7.6 uW, and the clock and global count pins that the column loads 1.9 uW.

The noise figure is an estimate: `.noise` of the follower, column load and comparator chain at the operating point of a conversion, shaped by the CDS filter over the dark line's 1.8 us between the two decisions, plus kTC of C_H (148 uV at 125 C). ngspice devices are silent in a transient run, so no transient noise was simulated. A full-scale line, whose decisions lie 12.1 us apart, reads 0.83 to 0.93 LSB, which the bench prints beside the read noise.

The design review's own figures are bounded by goals. The FD peak stays 0.34 V or more below vdda during the transfer, the reset crossing falls at 30 to 34 clocks of its 64-clock window, and the column settles to 0.09 LSB by the earliest crossing. The FD droop between the crossings is 0.72 LSB at ss_hot and 0.89 LSB at ff_hot against a 0.5 LSB goal (see the design notes). It is listed as open.

Rows not yet met or built stand in `signoff/pending`, which CI prints: the model rows (INL and the model's agreement), the logic's flow rows, the drawn core and its layout fault, the second circuit fault, and the runs at the crossings of the specification's ranges.

## Use

On a fresh machine of the project's kind, from the repository root:

```
make convert      # builds the logic and converts a dark and a 100 mV row at typical, printing the codes
.ci/run           # installs what it needs, builds, runs the sign-off and the tests
```

`make test` runs the short tests of the project's scripts alone.

## Sign-off

The project needs `signoff`, the sign-off tool installed on its machines. CI runs `signoff run` whole on each configuration in `signoff/`, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a file: pixel, column_load, cds, preamp, gain_stage, core and channel |
| `rtl/` | The column logic in SystemVerilog and its Icarus testbenches |
| `benches/` | ngspice decks and bench parts (photodiode model, column line, references, line timing, ramp), and the d_cosim wrappers |
| `scripts/` | Yosys synthesis, the gate netlist writer and the global count stimulus |
| `signoff/` | The sign-off configuration, the copy of the locked limits and the list of open items |
| `doc/` | The design review table and the design notes |
| `tests/` | Tests of the scripts, their cases, and the planted faults |
