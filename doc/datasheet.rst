boncolumn datasheet
===================

boncolumn is one column of the readout of an automotive camera sensor on IHP
SG13G2. A 4T pixel drives the column line, and the column converts the
difference between the pixel's reset and signal levels to a 10-bit code by
dual correlated double sampling. The analog CDS auto-zeroes the comparator on
the pixel's reset level across a 250 fF MIM holding capacitor C_H. The
digital CDS is a 6-bit hold-and-go counter that counts from the start of the
reset ramp, holds at the reset crossing, resumes at the signal crossing and,
on overflow, latches the shared 10-bit global count once. The column counter
runs for 64 clocks a line in all, and the column draws 26.7 uW in a row of
1280 columns. Analog gains of 2, 4 and 8 come from the ramp's slope alone
(Analog gain).

The method follows "A Low Power Dual CDS for a Column-Parallel CMOS Image
Sensor" (Cho, Kim and Song), Section III.1.

Block diagram
-------------

::

   vdda  vrd                       column line (2.9 mm)                core (drawn)
     |    |                                |
   rst_n -| reset (PMOS)       column_load |   S1      C_H 250 fF       S2 (auto-zero)
   tx ----| transfer   fd -- follower -- select --o/o------||-----+------o/o------+
   sel ---| select                         |        bottom        top             |
   pd (photodiode)                        ...                    -| preamp |-------+-- gain stage -- cmp
                                ramp ---------------------------- +|  out   |
                                                                                        |
   clk, rst_n, reset_window, signal_window, global_count[9:0] -------------------> column_logic
                                                                                        |
                                                              code[9:0], valid, overrange, reset_miss

The pixel uses sg13_hv devices and a PMOS hard reset to the reset-drain
reference vrd = vdda - 0.6 V. The column load is a long-channel sg13_hv NMOS
sink mirrored from the bias line vbload. The core holds C_H (cap_cmim), the
NMOS sampling switch S1, the auto-zero switch S2 with its dummy, a PMOS
differential preamplifier with an NMOS mirror load and a common-source gain
stage that level-shifts to 1.2 V. The gain stage runs from a quiet 1.2 V
supply vddg and returns on vssg, both lines of its own. The column logic is
SystemVerilog, with its own supply vddd and return vssd,
synthesised to the kit's standard cells.

Pins
----

The table covers the channel below the pixel: the column load, the core and
the column logic. The pixel (``cells/pixel.sp``) sits in the array and
reaches the channel through the column line. The ramp, the bias references,
the clock, the windows and the global counter are shared by every column.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - col
     - analog
     - Column line, from the selected pixel's follower (0.75 V to 1.85 V)
   * - ramp
     - analog
     - Shared ramp, idle at V_AZ = 0.8 V, stepping to V_TOP = V_AZ + 31 steps
       and falling by G x 0.5 mV / g a clock at gain g, driven from both array
       edges (see Integration in the row and Analog gain)
   * - s1, s2
     - input
     - Sampling and auto-zero switch controls, vss to vdda
   * - vbload, vbtail, vbgain
     - bias
     - Gate bias lines of the column load (2.5 uA), the preamplifier tail
       (1.5 uA) and the gain stage (1.0 uA), from the row's masters (see
       Integration in the row)
   * - clk
     - input
     - 100 MHz clock, vssd to vddd
   * - rst_n
     - input
     - Asynchronous reset of the column logic, active low
   * - reset_window, signal_window
     - input
     - Count windows, 64 and 1100 clocks, switching with the falling clock edge
   * - global_count[9:0]
     - input
     - Shared count, changing 0.5 ns to 3.0 ns after the rising clock edge
   * - code[9:0]
     - output
     - Latched code, held until the next line's reset window
   * - valid
     - output
     - The code was latched in this line
   * - overrange
     - output
     - No signal crossing in the signal window. The code reads 1023
   * - reset_miss
     - output
     - No reset crossing in the reset window, or a comparator already tripped
       at its edge 0
   * - vdda, vss
     - supply
     - Analog supply, 3.135 V to 3.465 V, and its return (pixel followers,
       column loads, preamplifiers)
   * - vddg, vssg
     - supply
     - Quiet 1.2 V supply of the gain stages (1.08 V to 1.32 V) and its return
   * - vddd, vssd
     - supply
     - Logic supply, 1.08 V to 1.32 V, and its return. Every return joins the
       others only at the chip's pads

Line timing
-----------

A line is 1736 clocks of 10 ns. The ramp settings G and d are taken once at
the typical corner from the extracted core with its shield: G = 0.963 (a
coupling of 0.950 into the held node over a ramp share of 0.987) and
d = 15 clocks (``model`` and ``conversion`` at tt).

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Event
     - From (us)
     - To (us)
   * - Row selected (sel high)
     - 0.00
     - 14.70
   * - Pixel reset (rst_n low)
     - 0.05
     - 0.35
   * - S1 closed
     - 0.05
     - 14.60
   * - Auto-zero (S2 closed), ramp at V_AZ
     - 0.40
     - 1.40
   * - Ramp steps to V_TOP
     - 1.45
     -
   * - Reset ramp falls for 64 clocks
     - 1.50
     - 2.14
   * - reset_window, opening d clocks after the ramp starts to fall
     - 1.65
     - 2.29
   * - Transfer pulse (tx high), ramp back at V_TOP
     - 2.30
     - 2.80
   * - Signal ramp falls for 1100 clocks
     - 3.35
     - 14.35
   * - signal_window
     - 3.50
     - 14.50
   * - Global count runs 0 to 1023 and holds
     - 4.11
     - 14.34

The counter holds at the first clock edge of the reset window that sees the
synchronised crossing, N_rst, resumes at the signal crossing and carries
64 - N_rst clocks later. The carry opens the code latch for the high clock
phase, and the latch closes on the falling edge. The code is the signal
crossing less the reset crossing plus a pedestal P of 2 LSB, so a dark pixel
reads near 2, with the offset that Not met gives. A code below zero reads 0,
and a line with no signal crossing reads 1023 with overrange set.

The table is at unity gain. At gain g the reset window opens d clocks after
the reset ramp starts to fall, the signal ramp starts signal_head steps above
V_TOP and its window opens signal_head + d clocks after it starts to fall,
and the global count takes the gain's pedestal, all as Analog gain gives
them. The shared global counter, a bench model here, takes P as a 5-bit
input, 0 to 31.

Integration in the row
----------------------

A chip holds 1280 columns, two tiers on each side of the pixel array, and
they share the bias lines vbload, vbtail and vbgain, the ramp, the reset drain
vrd and the lines of the selected row. Whatever one column does to a shared
line, the other 1279 do at the same moment, so each shared line must be built
for the whole row. At the row change every column line rises together from
near 0 V, which kicks vbload, and the 1280 comparator inputs kick the ramp as
the held nodes near it. The channel meets its figures with the network below,
which every line bench builds. The rest of the row stands on each shared line
as one instance of each cell scaled by 1279, with an image of its own
(``benches/rest_of_row.sp``).

.. list-table::
   :header-rows: 1
   :widths: 14 36 16 18 16

   * - Line
     - Source
     - Line resistance
     - Decoupling
     - Master current
   * - vbload
     - Diode master of 64 column loads at one array edge
     - 200 ohm
     - 100 pF to vss at each array edge
     - 160 uA from vdda
   * - vbtail
     - Diode master of 128 preamplifier tail devices
     - 200 ohm
     - 100 pF to vdda at each edge
     - 192 uA from vdda
   * - vbgain
     - Diode master of 128 gain stage sources, on vddg
     - 200 ohm
     - 100 pF to vddg at each edge
     - 128 uA from vddg
   * - ramp
     - A buffer at each array edge, 50 ohm output resistance or less
     - 110 ohm
     - none
     -
   * - vrd
     - Pixel reset regulator, 200 ohm
     -
     - 20 pF
     -
   * - sel, rst_n, tx
     - Row driver, 2 kohm
     - 0.5 pF of wire
     -
     -
   * - s1, s2
     - A buffer in each column, 1 kohm into 50 fF
     -
     -
     -

The line resistance is that of 3.8 mm of 3 um Metal3 at 88 mohm/sq with
margin for vias, and the columns hang in the middle of each line. The masters'
currents are shared by the 1280 columns, and the power table counts each
column's share. A 1:1 master of vbload behind 10 kohm leaves the line
recovering for about 3 us after the row change, and the dark column then
makes no signal crossing at ss_hot. Through a 500 ohm ramp buffer a dark
column reads 1.1 LSB higher when the rest of the row is at full scale (see
the design notes).

Every supply and its return run along the row as straight lines of their
own, fed from pads at both array edges. Each edge has 0.2 ohm of pad, bond
wire and package on each line and 500 pF between each supply and its return.
The analog, gain-stage and logic returns join only at the chip's pads. The
table gives each line at the kit's high-resistance sheet resistance over
the row's 3.84 mm, its current over 1280 columns on a full-scale line at tt
(the ``power`` bench's supply currents), and its static drop at mid-row,
averaged over the judged line's first 14.4 us and the largest of the ``row``
bench's cases. The drops are budgets that the slice's drawing must meet, at
most 5 mV on the analog and gain-stage lines and 12 mV on the logic's, and
rows ``drop_vdda`` to ``drop_vssd`` hold them.

.. list-table::
   :header-rows: 1
   :widths: 12 20 14 24 30

   * - Line
     - Layer, width
     - Resistance
     - Current, 1280 columns
     - Static drop at mid-row, tt / ss_hot / ss_cold / ff_hot (mV)
   * - vdda
     - TopMetal2, 16 um
     - 3.60 ohm
     - 4.79 mA (followers and preamplifiers)
     - 3.01 / 3.00 / 2.99 / 3.03
   * - vss
     - TopMetal2, 16 um
     - 3.60 ohm
     - 4.79 mA (column loads and preamplifiers)
     - 2.90 / 2.89 / 2.89 / 2.91
   * - vddg
     - TopMetal1, 8 um
     - 10.1 ohm
     - 1.18 mA, switched at every crossing
     - 1.61 / 1.60 / 1.53 / 1.63
   * - vssg
     - TopMetal1, 8 um
     - 10.1 ohm
     - 1.18 mA, switched at every crossing
     - 1.59 / 1.59 / 1.51 / 1.62
   * - vddd
     - TopMetal1, 12 um
     - 6.72 ohm
     - 10.1 mA on average, about 40 mA more while the row counts
     - 10.24 / 10.27 / 10.19 / 10.31
   * - vssd
     - TopMetal1, 12 um
     - 6.72 ohm
     - 10.1 mA on average, about 40 mA more while the row counts
     - 10.24 / 10.27 / 10.19 / 10.31

The gain stages run from vddg and return on vssg, lines that carry nothing
else, with the vbgain master and its decoupling on vddg. Their current of
about 1 uA a column stops when each stage trips, so it never flows in the
column loads' return, whose current does not depend on the image. The logic
runs from vddd and vssd alone. While the row counts, at every reset
decision, the logic draws about 40 mA more, which no analog block sees.
Each column load's gate is held against its master's ground and its source
sits on the row's return, so the load master's source follows vss where it
sits at its mean drop, through a sense line from that point (0.21 of the
row from the master's edge) and a buffer at the edge. The pixel array's
ground is its own and joins the returns at the pads. The TopMetal2 shield
over C_H is tied to vss within its own slice and carries no row current, so
vdda and vss on TopMetal2 run over the column load and the logic.

The ``row`` bench runs two lines at every corner: a previous row, then the
judged row with a dark and a 100 mV column. It runs four cases, a full-scale
previous row with the rest of the judged row dark, a dark previous row with
the rest dark, a dark previous row with the rest at full scale, and a dark
previous row with the rest 15 LSB short of the 100 mV column, so that the
rest crosses about 15 clocks before it. The row change is the dark column's
unquantised code after a full-scale row less its code after a dark row. The
streak is the dark column's code with the rest at full scale less its code
with the rest dark, the lit streak the same for the 100 mV column, and the
early streak the 100 mV column's code with the early rest less its code with
the rest dark. Each is a goal of 0.25 LSB at most. The bench prints every
code to 0.001 LSB or finer and every crossing time to 1 ps from the judged
row's start. The
other line benches run one line from the state that a dark previous row
leaves (column lines near 0 V, held nodes at a dark column's levels, bias
lines settled), which the row change figure shows to be enough. The
figures are from ``signoff sim signoff/boncolumn.toml row`` at each corner
on 2026-12-24, on the extraction of the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - Dark column after a full-scale row, unquantised (LSB)
     - 2.459
     - 1.976
     - 2.428
     - 1.946
   * - Dark column after a dark row, rest dark (LSB)
     - 2.459
     - 1.977
     - 2.428
     - 1.947
   * - Dark column with the rest at full scale (LSB)
     - 2.519
     - 1.900
     - 2.522
     - 1.918
   * - Dark column with the rest 15 LSB short of 100 mV (LSB)
     - 2.553
     - 2.028
     - 2.543
     - 2.007
   * - 100 mV column, rest dark, unquantised (LSB)
     - 204.911
     - 208.757
     - 202.820
     - 205.803
   * - 100 mV column with the rest at full scale (LSB)
     - 204.881
     - 208.719
     - 202.784
     - 205.763
   * - 100 mV column with the rest 15 LSB short (LSB)
     - 204.791
     - 208.651
     - 202.651
     - 205.740
   * - The early rest's signal crossing ahead of the 100 mV column's, clocks
     - 15.27
     - 14.02
     - 14.55
     - 15.87
   * - Row change (goal at most 0.25 LSB)
     - 0.000
     - 0.001
     - 0.000
     - 0.001
   * - Streak (goal at most 0.25 LSB)
     - 0.060
     - 0.076
     - 0.095
     - 0.029
   * - Lit streak (goal at most 0.25 LSB)
     - 0.030
     - 0.038
     - 0.036
     - 0.040
   * - Early streak (goal at most 0.25 LSB)
     - 0.120
     - 0.106
     - 0.169
     - 0.063
   * - Dark code, worst case (at most 3 LSB)
     - 2
     - 3
     - 3
     - 2
   * - 100 mV step code error, worst case (within 2%)
     - -0.31%
     - +0.57%
     - +0.53%
     - -0.15%
   * - Dark column's reset and signal crossings after a dark row, ns from the row's start
     - 1965.1864, 3819.7800
     - 1964.7965, 3814.5639
     - 1943.8315, 3798.1072
     - 1992.7845, 3842.2538

Electrical characteristics
--------------------------

The analog figures come from the whole ``signoff run
signoff/boncolumn.toml`` of 2026-12-24, on the
extraction of the drawn core with its shield unless the source column says
otherwise, and the column power from ``signoff sim signoff/boncolumn.toml
power`` of the same day. The conversion figures are
taken in the row on its rails, with the rest of the row dark in
``conversion`` and at full scale in ``full_scale``. The corners are tt (3.3 V,
1.2 V, 27 C), ss_hot (3.135 V, 1.08 V, 125 C), ss_cold (3.135 V, 1.08 V,
-40 C) and ff_hot (3.465 V, 1.32 V, 125 C), with the kit's worst-case
passives at the slow corners and best-case at the fast one.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 10 18

   * - Figure (limit)
     - Source
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - Bench
   * - Dark code (at most 3 LSB)
     - extracted core
     - 2
     - 2
     - 3
     - 2
     - ``conversion``
   * - Dark code before quantisation, black level (goal at least 1.0 LSB)
     - extracted core
     - 2.46
     - 1.98
     - 2.43
     - 1.95
     - ``conversion``
   * - 100 mV step: code error against the measured step (within 2%)
     - extracted core
     - -0.32%
     - +0.64%
     - +0.50%
     - -0.06%
     - ``conversion``
   * - 480 mV step: code error (goal within 2%)
     - extracted core
     - -0.12%
     - +0.15%
     - +0.22%
     - -0.49%
     - ``full_scale``
   * - INL over all 1024 codes, column-referred (at most 1 LSB)
     - model
     - 0.12
     - 0.16
     - 0.10
     - 0.15
     - ``model``
   * - Model against transistors, 100 mV step code (at most 4 LSB)
     - model, extracted core
     - 0
     - 0
     - 1
     - 0
     - ``model``
   * - Model against transistors, 480 mV step code (goal at most 4 LSB)
     - model, extracted core
     - 1
     - 0
     - 0
     - 1
     - ``model``
   * - Auto-zero settling to 0.25 LSB (at most 1 us)
     - extracted core, 40 kohm column
     - 0.564
     - 0.618
     - 0.566
     - 0.567
     - ``autozero``
   * - Auto-zero loop phase margin (at least 60 deg)
     - extracted core
     - 87.0
     - 89.0
     - 87.1
     - 86.4
     - ``stability``
   * - Auto-zero loop gain, dB
     - extracted core
     - 40.2
     - 40.2
     - 40.6
     - 39.6
     - ``stability``
   * - Temporal noise at 125 C, estimate (at most 0.8 LSB)
     - schematic
     - 0.57
     - 0.55
     - 0.55
     - 0.59
     - ``noise``
   * - Reset crossing in its 64-clock window, clocks
     - extracted core
     - 31.5
     - 31.5
     - 29.4
     - 34.3
     - ``conversion``
   * - FD droop between the crossings (goal at most 0.5 LSB)
     - extracted core
     - 0.01
     - 0.31
     - 0.01
     - 0.40
     - ``conversion``
   * - FD peak below vdda during the transfer (at least 0.3 V)
     - extracted core
     - 0.38
     - 0.40
     - 0.40
     - 0.36
     - ``conversion``
   * - Column power, full-scale line (at most 30 uW)
     - extracted core, routed logic
     - 26.7
     -
     -
     -
     - ``power``

The dark code's sigma over 30 fixed-seed mismatch samples of the extracted
core, taken on the unquantised code in the row, is 0.047 LSB at tt, 0.054 at
ss_hot, 0.042 at ss_cold and 0.048 at ff_hot (limit 0.7 LSB, ``dark`` in the
same run), and sqrt(sigma^2 + 1/4), which adds the rounding of the two
crossings, is 0.503 LSB (goal 0.7 LSB). The rest of the row takes one
mismatch draw for all its 1279 columns, which the sigma includes.

Transfer curve and linearity
----------------------------

.. image:: model_transfer.png

The model (``model/channel.py``) converts a column step the way the channel
does, at the ramp's slope of the gain. The step moves the held node through
C_H, and the ramp falls from V_TOP until it meets the held node. The fall,
which carries the ramp's feedthrough into the held node through the input
pair, is taken against the column step from runs of the core at six steps
from 0 to 0.555 V / g: the held node floats from the auto-zero on and the
pair is at balance at every crossing, so the level at which the ramp meets
the held node is a smooth function of the step, even where the held node
just after the transfer is not (at high gain V_TOP lies within the pair's
linear range). A column sweep of the core over 0.56 V / g gives the coupling
C_H over the held node's capacitance, which is printed. The comparator
decides after its crossing delay at the line's slope, taken at the same
levels. At 8x the signal ramp starts 16 steps above V_TOP and passes it
16 clocks later, which the model takes as a later start. The
synchroniser samples the decision on the next clock edge of its window, the
hold-and-go counter and the global count give the code with the pedestal, and
the code clips at 0 and 1023. The ``model`` bench runs those block runs on
the extracted core at each corner and gain, and it fits a one-pole comparator to
delays after steps of 1 to 64 mV of overdrive at each level, which it prints
against the ramp runs as a check.

The INL is taken from the column step at which each code from 1 to 1023 is
first reached, against the straight line through codes 1 and 1023. The plot
was made by ``python3 scripts/plot_model.py`` from the four runs of the table
above.

The same bench converts a 100 mV / g and a 480 mV / g column step on transistors,
with the logic acting, and compares the codes with the model's for the steps
measured at the crossings. The crossing delay falls linearly by 24 to 32 ns
from the reset level to the bottom of the range, which shows as a gain error
of 0.2% to 0.3% and is removed by the end points.

A longer record, ``make model-record`` of 2026-12-23, made with ideal
supplies before the row's rails were in the benches and not run again since,
converts ten column
steps of 20, 50, 100, 150, 200, 250, 350, 450, 480 and 495 mV / g on
transistors at each gain and corner and compares each code with the model's
for the step measured in the same run. The model's INL comes from the same
runs. At 8x and ff_hot the model bench's own line had no reset crossing
(design notes, Gain modes): on its ideal column, with no pixel reset, the
reset decision fell at the transfer, so that corner was not recorded. In
the conversion bench, with the pixel, it crosses on clock 46.

.. list-table:: INL, LSB, and model code less transistor code over the ten steps, LSB
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Gain
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - 1x
     - 0.12; -1 to 0
     - 0.15; -1 to 0
     - 0.10; -2 to -1
     - 0.15; -1 to 0
   * - 2x
     - 0.30; -2 to -1
     - 0.39; -3 to -2
     - 0.34; -1
     - 0.28; -1 to 0
   * - 4x
     - 0.51; 0
     - 0.96; -1 to 0
     - 0.72; -1 to 0
     - 0.36; -1 to 0
   * - 8x
     - 0.47; -1 to 0
     - 1.20; -2 to 0
     - 1.11; -2 to 0
     - not recorded
   * - Transistor code of the 495 mV / g step, 1x, 2x, 4x, 8x
     - 990, 996, 1005, 1013
     - 993, 1000, 1008, 1016
     - 994, 999, 1008, 1017
     - 987, 992, 1001, -

Analog gain
-----------

.. image:: gain.png

Gains of 2, 4 and 8 come from the ramp's slope alone: at gain g the ramp
falls G x 0.5 mV / g a clock, so one LSB is 0.5 mV / g on the column and full
scale about 512 mV / g. The analog blocks and the logic are the same at every
gain. The ramp generator and the global counter, both shared by the row, must
deliver the settings of the first table, which ``benches/ramp_settings.sp``
holds. The specification's rows hold at unity gain, and the project's own rows
judge gains 2, 4 and 8 at every corner. The figures are from the whole
``signoff run signoff/boncolumn.toml`` of 2026-12-24, on the extraction of the
drawn core in the row on its rails, and the plot was made by ``python3 scripts/plot_gain.py`` from that
run's ``spec/values.csv``.

.. list-table:: What the ramp generator and the global counter deliver
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Setting
     - 1x
     - 2x
     - 4x
     - 8x
   * - LSB on the column, uV
     - 500
     - 250
     - 125
     - 62.5
   * - Ramp step a clock, G x 0.5 mV / g, mV
     - 0.4813
     - 0.2406
     - 0.1203
     - 0.0602
   * - V_TOP above V_AZ, 31 steps, mV
     - 14.92
     - 7.46
     - 3.73
     - 1.87
   * - d, clocks from the ramp passing V_TOP to the window's edge 0
     - 15
     - 17
     - 20
     - 23
   * - Signal ramp's start above V_TOP, from the transfer on, steps
     - 0
     - 0
     - 0
     - 16 (0.96 mV)
   * - reset_window, us
     - 1.65 to 2.29
     - 1.67 to 2.31
     - 1.70 to 2.34
     - 1.73 to 2.37
   * - signal_window, us
     - 3.50 to 14.50
     - 3.52 to 14.52
     - 3.55 to 14.55
     - 3.74 to 14.74
   * - Pedestal P, LSB (the global counter's 5-bit input)
     - 2
     - 6
     - 14
     - 22
   * - Full scale on the column, 1023 - P LSB, mV
     - 510.5
     - 254.3
     - 126.1
     - 62.6

G is the net gain of 0.963 (Line timing). The signal ramp's start above
V_TOP at 8x lets the ramp clear a column still settling from the transfer,
and its window opens as many clocks later, so the code is the same. The
reset decisions come before the transfer at every corner (at 8x the latest of
ff_hot's mismatch samples at 2.254 us), although the reset window's last
clocks at 2x to 8x fall after 2.30 us. P keeps a dark pixel's code three
times the noise estimate above zero at every corner (design notes, Gain
modes).

.. list-table:: Figures at each gain (limits of the project's rows)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - 1x
     - 2x
     - 4x
     - 8x
   * - Dark code at tt, latched
     - 2
     - 7
     - 14
     - 22
   * - 100 mV / g step at tt: latched code, measured step
     - 204, 101.3 mV
     - 210, 50.5 mV
     - 217, 25.1 mV
     - 223, 12.5 mV
   * - Full-scale line at tt: latched code, measured step
     - 956, 477.6 mV
     - 983, 244.1 mV
     - 989, 121.7 mV
     - 994, 60.7 mV
   * - 100 mV / g step's code against the measured step, worst corner (within 2%)
     - +0.64% (ss_hot)
     - +1.29% (ss_hot)
     - +1.52% (ss_cold)
     - +1.56% (ss_cold)
   * - Full-scale step's code against the measured step, worst corner (within 2%)
     - -0.49% (ff_hot)
     - +0.39% (ss_hot)
     - +0.52% (ss_cold)
     - -0.49% (ff_hot)
   * - Black level, lowest corner (at least 1.0 LSB)
     - 1.95 (ff_hot)
     - 4.25 (ss_hot)
     - 7.54 (ss_hot)
     - 13.87 (ss_hot)
   * - Dark code above P, highest corner (at most 1.5 LSB)
     - 0.46 (tt)
     - 0.83 (ss_cold)
     - 0.48 (ss_cold)
     - 1.14 (ss_cold)
   * - Reset crossing's margin in its window, nearest corner (at least 8 clocks)
     - 26.2 (ff_hot)
     - 24.6 (ff_hot)
     - 21.2 (ff_hot)
     - 11.8 (ff_hot)
   * - INL over 1024 codes, model, tt and ss_hot (at most 1 LSB)
     - 0.12, 0.16
     - 0.30, 0.38
     - 0.81, 0.92
     - 0.48, 1.11 (missed)
   * - Model against the transistors' 100 mV / g step, tt and ss_hot (at most 4 LSB)
     - 0, 0
     - 2, 1
     - 1, 1
     - 1, 0
   * - Temporal noise at 125 C, tt, estimate: LSB, uV on the column
     - 0.57, 286
     - 1.14, 286
     - 2.29, 286
     - 4.60, 288
   * - Temporal noise at 125 C, tt, full-scale pixel, estimate, LSB
     - 0.97
     - 1.84
     - 3.56
     - 6.96
   * - Column power, full-scale line, tt, uW
     - 26.7
     - 26.7, not run
     - 26.7, not run
     - 26.7, not run

The rows of the second table hold at every corner except the INL at 8x and
ss_hot, 1.11 LSB (1.20 with ideal supplies), which is listed in ``signoff/pending`` with its three
attempts. The conversion and full-scale benches ran at all four corners at
every gain. The model ran at tt and at ss_hot, the corner of the largest INL
at 2x to 8x in the model's record (Transfer curve and linearity), and no
flag was set in any line.

The noise in uV on the column is the same at every gain: the estimate is the
chain's noise and kTC of C_H, which the ramp's slope does not change, so in
LSB it grows with g. The noise bench ran at tt, ss_hot and ff_hot at 125 C; ss_cold at 125 C is
ss_hot.

The power was not run at 2x to 8x. The analog currents are set by the bias
lines and do not follow the ramp, the hold-and-go counter counts 64 clocks a
line at every gain, and a code crosses at the same clock of its window at
every gain, so the column's power at 2x to 8x is taken as the unity-gain
figure. At 8x the windows open 8 and 24 clocks later than at unity gain,
which keeps the gain stage (1 uA from vddg while its output is low) on
about 0.3 us longer a line, about 0.02 uW.

At 2x to 8x each figure at each corner, from the same run:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Gain, figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - 2x: step code error, %
     - +0.98
     - +1.29
     - +0.70
     - +0.27
   * - 2x: full-scale code error, %
     - +0.06
     - +0.39
     - +0.38
     - -0.36
   * - 2x: black level, LSB (P = 6)
     - 6.49
     - 4.25
     - 6.83
     - 4.99
   * - 2x: reset margin, clocks
     - 29.2
     - 29.0
     - 27.0
     - 24.6
   * - 4x: step code error, %
     - +0.99
     - +1.35
     - +1.52
     - +0.15
   * - 4x: full-scale code error, %
     - +0.11
     - +0.49
     - +0.52
     - -0.24
   * - 4x: black level, LSB (P = 14)
     - 13.92
     - 7.54
     - 14.48
     - 11.37
   * - 4x: reset margin, clocks
     - 29.1
     - 25.5
     - 23.9
     - 21.2
   * - 8x: step code error, %
     - +0.77
     - +0.94
     - +1.56
     - -0.52
   * - 8x: full-scale code error, %
     - +0.13
     - +0.44
     - +0.44
     - -0.49
   * - 8x: black level, LSB (P = 22)
     - 22.30
     - 13.87
     - 23.14
     - 17.35
   * - 8x: reset margin, clocks
     - 26.5
     - 21.4
     - 20.3
     - 11.8
   * - Noise at 125 C, estimate, LSB at 2x, 4x and 8x
     - 1.14, 2.29, 4.60
     - 1.09, 2.19, 4.41
     - as ss_hot
     - 1.18, 2.36, 4.75

Counter width
~~~~~~~~~~~~~

The 6-bit counter holds the reset crossing at every gain, so no gain input
was added to the logic. The reset crossing's spread in clocks grows with g
for its voltage part, the held reset level's offset from V_AZ, while the
comparator's delay stays in time. ``make gain-record`` of 2026-12-23 ran the
dark bench's 30 mismatch samples at 8x at each corner and the conversion and
full-scale benches at 8x at the crossing corners. The window holds edges 1 to
60, and the margin is the distance to the nearer of 0.5 and 60.5.

.. list-table:: Reset crossing at 8x, clock of its window
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Run
     - lowest
     - mean
     - highest
     - sigma
     - margin
   * - tt, 30 samples
     - 22.75
     - 31.28
     - 35.18
     - 2.51
     - 22.25
   * - ss_hot, 30 samples
     - 11.88
     - 19.83
     - 24.36
     - 2.41
     - 11.38
   * - ss_cold, 30 samples
     - 8.67
     - 18.00
     - 22.40
     - 2.77
     - 8.17
   * - ff_hot, 30 samples
     - 35.06
     - 45.47
     - 52.43
     - 3.59
     - 8.07
   * - ss_cold, ff_hot_low, ss_bcs, ff_wcs, nominal
     - 18.84
     -
     - 43.63
     -
     - 16.87

At 8x the samples leave 8.07 clocks at ff_hot and 8.17 at ss_cold, the
margin that the window needs, and d of 23 centres them. The spread is 44
clocks from ss_cold's lowest sample to ff_hot's highest; at three sigma from
the two corners' means it would be 47 clocks, more than the 44 that the
window holds with 8 clocks at each end. A wider counter would not buy
more: at 8x the ramp meets the held node 9 to 35 clocks after it starts,
the comparator decides 27 to 33 clocks later, and the latest decision of
ff_hot's samples comes 4.6 clocks before the transfer at 2.30 us. At 2x and
4x the nominal corners leave 25 and 22 clocks or more, and no samples were
run there.

At the crossing corners at 8x every row of the gain held: the step's code
within 1.30%, the full-scale code within 0.50%, the dark code P - 6.87 to
P + 1.36 LSB and no flag set. Those runs exit with the specification's
unity-gain rows missed, such as the dark code of 3 LSB, which do not apply
at 8x.

Of the 30 samples at 8x and ss_hot, one crossed 5.8 clocks before its
signal window opened and latched 10 for an unquantised 4.3, 7.4 LSB below
the next sample, since its column was still settling from the transfer. The
other 29 read 11.7 to 14.9 unquantised. The dark code's sigma at 8x is 0.19,
1.82, 0.34 and 0.56 LSB at tt, ss_hot, ss_cold and ff_hot, and 0.83 LSB at
ss_hot without the early sample. The early sample is listed in
``signoff/pending``.

Auto-zero
---------

.. image:: autozero_settling.png

S2 closes the preamplifier around C_H for 1 us. From the state that a
full-scale line leaves, with the column driven from an ideal source through
40 kohm into 1.5 pF, which steps it from the full-scale level to the reset
level as S2 closes, the held node settles to 0.25 LSB in 0.57 to 0.62 us
(``autozero`` at each corner in the sign-off of 2026-12-24). That column's
time constant is 40 kohm times 1.5 pF, 60 ns, at every corner.
In the channel, the column line is still settling from the pixel's reset
when S2 closes, driven by the pixel's follower, which is slower at 125 C,
and the held node follows it through the loop, so the settling there is
expected to be longer at the hot corners than these figures. It was not
measured in the channel. The loop's phase margin is taken from the closed
auto-zero loop at the core's ports, A = H/(1 - H). The plot was made by
``python3 scripts/plot_autozero.py`` from ``signoff sim signoff/boncolumn.toml autozero
--corner tt --samples 0``.

Power
-----

.. image:: power_breakdown.png

One full-scale line at tt draws 26.7 uW, against the specification's 30 uW,
with the column logic as the flow's routed netlist on the kit's cell
transistors, each net loaded by its extracted capacitance, and the rest of
the row at full scale as well, on the row's rails (``signoff sim
signoff/boncolumn.toml power`` on 2026-12-24, made into the plot by
``python3 scripts/plot_power.py`` from that run's ``spec/values.csv``). The
routed logic latched 955 on that line, within 0.22% of the step measured in
the same run, with no flag set. Each supply's charge is taken at the
column's own tap of its line and counted at the pad's voltage.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Part
     - Supply
     - Power (uW)
   * - Pixel follower and column load (2.5 uA)
     - vdda
     - 7.43
   * - Preamplifier (1.5 uA tail) and the S2 dummy's inverter
     - vdda
     - 4.92
   * - Gain stage (1.0 uA)
     - vddg
     - 1.11
   * - Column logic, clock-gated, with its routed wires (1.13 uW of it)
     - vddd
     - 9.49
   * - Clock tree, three buffers on the code latch's gated clock
     - vddd
     - 0.01
   * - Clock and global count pins that the column loads
     - vddd
     - 2.69
   * - Share of the bias masters, their current over 1280 columns
     - vdda, vddg
     - 1.03
   * - Column
     -
     - 26.67

The pins are charged from the drivers of the clock and count bus on their
rising edges, and that charge is counted against the column. The routed
wires' share is the charge that their rises take from the supply. No buffer
sits on the free-running clock, which reaches only the synchroniser's and
the state clock gates, and the counter is clocked only while it counts.

The bench runs in two parts. The line with the logic in d_cosim gives the
analog supplies' charge, and the routed logic on transistors is then driven
by that line's cmp and windows, the clock and the count bus. Stretches in
which no input of the logic but the clock moves are sampled for 64 cycles
after the logic has settled, and the sample's mean charge a cycle stands for
the cycles skipped. The design notes (Power bench on the routed logic) give
the method and its comparison with one run of the whole line.

Noise
-----

The temporal noise is an estimate. ngspice devices are silent in a transient
run and ngspice has no periodic noise analysis, so ``.noise`` of the
follower, the column load and the comparator chain is taken at the operating
point of a conversion, shaped by the CDS filter of the two decisions, and
kTC of C_H (148 uV at 125 C) is added, which the digital CDS would in fact
cancel. The net gain G comes from the ramp settings.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - At 125 C, LSB (``noise``)
     - tt
     - ss_hot
     - ff_hot
   * - Read noise of a dark pixel, decisions 1.85 us apart (limit 0.8, stretch 0.6)
     - 0.571
     - 0.546
     - 0.590
   * - Full-scale pixel, decisions 12.06 us apart, FD at its full-scale level (goal 0.8)
     - 0.975
     - 0.913
     - 1.039

The figures are from ``signoff sim signoff/boncolumn.toml noise --corner
CORNER`` at each corner on 2026-12-23. Analog gain gives the estimate at 2x
to 8x, the same in uV on the column and g times larger in LSB. The full-scale figure misses the
project's goal of 0.8 LSB. Most of it is
the shot noise of FD's junction leakage, which integrates on FD between the
two decisions and which the CDS does not remove, so it grows with the
interval and with the temperature. The design notes (Noise) give the
breakdown by device and three attempts.

Column logic timing
-------------------

The column logic runs through the kit's stock OpenROAD flow (``make flow``)
with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners and a
5% derate, and the figures come from ``make -s flow-bench`` on the routed
design with its extracted parasitics. The global count arrives 0.5 ns to 3.0 ns after the clock, the
windows switch with the falling edge, and cmp and rst_n are asynchronous. The
code latch is timed as a latch.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (limit)
     - slow
     - fast
     - worst
   * - Setup slack, ns (at least 0)
     - 0.000
     - 0.000
     - 0.000
   * - Hold slack, ns (at least 0)
     - 0.307
     - 0.129
     - 0.129
   * - Cells on the free-running clk net (at most 2)
     -
     -
     - 2
   * - Routing and antenna violations (none)
     -
     -
     - 0

OpenSTA reports the code latch's inputs at zero setup slack because the latch
borrows time from its opening edge. At slow it borrows 2.24 ns of the 4.73 ns
it may, and the next worst setup path has 3.88 ns. The clock tree is built on
the code latch's gated clock alone, with no latency balancing, so the clk pin
drives the synchroniser's and the state clock gates directly and no buffer
toggles at 100 MHz. The routed logic has 117 cells. The logic testbench passes
on the RTL, on the gate netlist and on the routed netlist with its delays at
slow and at fast, with the global count arriving at 0.5 ns and at 3.0 ns.

Layout
------

.. image:: core_layout.png

The core is drawn by ``layout/core.tcl`` in Magic from the kit's device
generators and measures 12.0 um by 20.8 um, one column slice. C_H lies on the
top metals with its top plate on the held node, and its Metal5 bottom plate
shields the held node from the devices beneath. The input pair is
interdigitated with a dummy at each end, in one n-well with the tail on
vdda. The core passes the kit's KLayout DRC and an LVS match in netgen
(``signoff run signoff/core.toml``). Its extraction carries 63.8 fF of
wiring, 7.1 fF of it on the held node, 2.45 fF of that to the shield. Metal2
rails cross the slice for every line that the core taps, vssg lowest at
-0.35 um to 0.05 um, then vss, vddg, vbgain, ramp, vbtail, s2, s1 and vdda
at 4.25 um to 4.65 um. The gain stage's input device has its source on vssg
and its body on vss, through a substrate tap of its own. The
plot was made by ``$PYTHON_EXE scripts/plot_core_layout.py`` after ``make
layout``.

The held node lies under a TopMetal2 plate on vss that the core draws over
C_H and the held node's via stack, from 1.0 um to 11.0 um across the slice
and over the core's whole height, tied to vss inside the slice. C_H's Metal5
bottom plate shields the held node from below. The plates of neighbouring
slices stay 2.0 um apart and are never joined, so no row current flows over
the held node. No chip wire may run over the core on TopMetal2, TopMetal1 or
Metal5, and the row's supply lines on TopMetal2 run over the column load and
the logic. Lines along the row may cross the core on Metal4 or below, under
the bottom plate (0 to 17.7 um from the core's lower edge), and none may run
over or beside the held node's via stack above it. Since the plate reaches
the core's upper and lower edges, the blocks above and below keep their
TopMetal2 at least 2.0 um from those edges.

Reliability notes
-----------------

The top supply corner, 3.465 V, is 5% above the 3.3 V maximum V_GS of the
kit's sg13_hv devices, and the row and switch controls swing to vdda. HV NMOS
devices that can see more than 1.65 V have L of 0.6 um or more, and HV PMOS
devices 0.5 um or more.

A chip of 1280 columns carries 1280 holding capacitors, about 2.1e5 um^2 of
MIM, which is above the total that the kit's layout rules recommend for one
chip.

Not met
-------

Every binding row of the specification is met at every corner in the runs
above, at unity gain. The following are met without margin, or are not covered.

- The dark code reads 3 LSB, the specification's limit, at ss_cold, and at
  ss_hot in the ``row`` bench (``conversion`` and ``row`` at each corner on
  2026-12-24). Its unquantised value there is 1.90 to 2.55 LSB, the pedestal
  of 2 with an offset of -0.10 to +0.55 LSB. Whether 2 or 3 is read depends
  on where the two crossings fall against the clock edges, which the ramp's
  shape and phase set: in ``conversion``, 2.46 unquantised read 2 at tt and
  2.43 read 3 at ss_cold.
- The flow's worst setup slack reads 0.000 ns because OpenSTA reports a
  borrowing latch input at zero slack. The next worst setup path has
  3.88 ns.
- A full-scale pixel's temporal noise, 0.91 to 1.04 LSB at 125 C with FD at
  its full-scale level, misses the project's goal of 0.8 LSB, since FD's
  junction leakage integrates over the 12.06 us between its decisions. The
  specification's row is taken as the read noise of a dark pixel, 0.55 to
  0.59 LSB.
- The one-pole fit of the comparator to the step runs gives a ramp-crossing
  delay 14 to 17 ns longer than the ramp runs' own. The conversion uses the
  ramp runs, so the fit is a check only.
- The power line's logic part samples the stretches in which no input of
  the logic but the clock moves, and skips the rest of them. It runs under
  trapezoidal integration damped by xmu of 0.2. It was compared once with
  a run of the whole line on transistors, which needed xmu of 0.1. The
  power was not run at
  corners other than tt, and the row's other columns carry no logic, so the
  row's logic current is not in any bench.
- The bias network, the ramp drive and the row lines are bench models of what
  the chip must build, stated in Integration in the row. The supplies, the
  clock and the global count reach the columns from ideal sources, and the
  rest of the row carries no logic, so supply bounce and clock loading across
  the row are not covered.
- The model starts from the column step between the two crossings, so the
  pixel's FD droop (0.40 LSB at most between the crossings of a dark line,
  ``conversion``) is part of its input and not of the model.
- The dark-code sigma was run with 30 samples at every corner in the sign-off
  run. No
  mismatch run of the model or of the row bench was made.
- At 8x and ss_hot the model's INL is 1.20 LSB, against the project's 1 LSB
  (1.11 LSB at ss_cold in the model's record). The level runs give a crossing
  delay 22 ns shorter at the reset level, which the ramp meets 14 clocks
  after it starts, than at the next level, and the INL is that step spread
  over the lowest 240 codes between the two levels. The record's transistor
  codes agree with the model within 2 LSB there. It is listed in
  ``signoff/pending``.
- At 8x and ss_hot one of the dark bench's 30 mismatch samples crossed before
  its signal window opened and read 7.4 LSB below the next sample (Analog
  gain, Counter width). It is listed in ``signoff/pending``.
- At 8x the reset crossing's samples leave 8.07 and 8.17 clocks of margin at
  ff_hot and ss_cold, and the latest reset decision comes 4.6 clocks before
  the transfer. No mismatch samples were run at 2x and 4x. The row bench
  and the power bench ran at unity gain only, and the crossing corners at
  unity gain and at 8x, not at 2x and 4x.
