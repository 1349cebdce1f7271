Design notes
============

Each design failure met while building the channel is listed with its cause
and its fix. Figures name the bench and corner that gave them.

Column core
-----------

Input pair too large for the C_H coupling
   A 4 um by 1 um PMOS input pair put about 20 fF on the held node, and G fell
   to 0.926 (``autozero``, tt). The pair is now 2 um by 0.6 um, which gives G
   of 0.958 to 0.964 over the corners and keeps the preamplifier gain at
   42.5 dB or more (``stability``).

S2 charge injection
   A single minimum S2 (0.3 um by 0.6 um) left a step of -4.2 mV on the held
   node at tt and -3.2 to -5.5 mV over the corners. A half-size dummy barely
   helped, because nearly all the channel charge goes to the held node: the
   gate edge is slow against S2's on-resistance times the small capacitance on
   the preamplifier output. S2 is now 0.45 um with a 0.3 um dummy, which
   leaves -0.10 to -0.67 mV (``autozero``). A shorter dummy would cancel better,
   but its gate sees vdda, so L stays at 0.6 um.

Slow preamplifier output under the conversion load
   The gain stage's Miller capacitance puts the preamplifier's output pole at
   0.5 to 0.9 MHz, about 17 to 30 clocks, against the 5 to 19 clocks first
   estimated. The delay is the same in both windows and cancels in the code.
   Its typical part is the ramp setting d (15 clocks), and the reset crossing
   stays at 30 to 34 clocks of its 64-clock window over the corners
   (``conversion``).

Coupling and injection after drawing
   The drawn core puts 4.7 fF of wiring on the held node, 1.3 fF of it to the
   bottom plate. The coupling of C_H into the held node fell from 0.965 on the
   schematic without wire loads to 0.950 to 0.958 on the extraction, and the
   step that S2 leaves on the held node turned from -1.0 mV to +0.2 to
   +0.8 mV (``autozero``, four corners). The ramp settings were taken again
   from the extraction at tt: a coupling of 0.953 and a ramp share of 0.981
   give a net gain of 0.971. The reset crossing on cmp comes 45.4 clocks after
   the ramp starts to fall (``conversion``, tt), so d stays at 15 clocks.

Crossing delay against the common mode
   The first runs of the ``model`` bench found the comparator's crossing
   delay at the line's slope following the held level. With the input pair's
   bulk on its common source it fell from 167 ns at 0.80 V to 110 ns at
   0.39 V and rose again to 140 ns at 0.26 V (tt), and at 125 C the
   comparator made no decision at all near 0.26 V. The tail sits one V_SG
   above the lower input while the preamplifier output stays near 0.8 V, so
   the input devices lost drain voltage, and with it gain and output time
   constant, as the inputs fell. The pair's bulk is now on vdda, in the schematic and in the drawing
   (the pair's well joins the tail's). The body effect lifts V_SG by about
   0.4 V, and the delay now falls in a straight line from 174 to 149 ns over
   the whole range at tt, within 0.3 ns of the line, and the model's INL is
   0.13 LSB (``model``, tt). The planted fault ``pair_bulk_on_source`` puts
   the bulk back on the common source, and the model then reads an INL of
   1.3 LSB at tt and 9 to 14 LSB at 125 C (``model`` on a patched copy).

Ramp settings after the bulk change
   The ``autozero`` bench takes the coupling into the held node from a step
   that the column makes while the ramp sits at v_az, so the input pair
   passes through balance during the step. After the bulk change it gave a
   coupling of 0.948 and a share of 0.987, and with those settings a 100 mV
   step read 1.2% high (``conversion``, tt). The settings now come from the
   ``model`` bench's core runs at tt on the extraction, which move the column
   with the ramp above the held node as a line does: a coupling of 0.959 and
   a share of 0.987, so G = 0.972. The reset crossing sits at 30.2 clocks of
   its window, so d stays at 15.

Shield over the holding capacitor
   A chip route or strap on TopMetal2 over some columns and not others would
   add about 0.012 fF/um^2 to their held nodes, a gain spread of up to 0.6%
   repeating with the strap pitch. The core now draws a TopMetal2 plate on
   vss over C_H and the held node's via stack, 1.0 um in from each side of
   the slice (half the TopMetal2 space), and ties it to vss through a stack
   of its own from S1's substrate tap. The stack's TopMetal1 pad must keep
   1.64 um from the top plate, so the core grew from 20.2 to 20.45 um. The
   plate leaves the bottom plate's outer 0.6 um on each side uncovered, which
   lies on the bottom plate's net and not on the held node. It adds 2.45 fF
   from the held node to vss, and the core's wiring went from 56.8 to
   60.1 fF (``signoff run signoff/core.toml``). The ``model`` bench's core
   runs at tt then gave a coupling of 0.950 and a share of 0.987, so
   G = 0.963 in place of 0.972, and the model's INL at tt went from 0.134 to
   0.125 LSB. The reset crossing moved from 31.14 to 31.20 clocks of its
   window, so d stays at 15, and a 100 mV step reads 205, +0.17%, with a
   dark code of 3 (``conversion``, tt).

Bench records split by ngspice's notes
   With the shield in the extraction, the ``model`` bench at tt stopped with
   56 sweep records where it expects 57. The bench scripts sent ngspice's
   standard error into the same log as its output, and a note on dynamic
   gmin stepping landed inside an echoed record. Each run now writes its
   standard error to a file of its own, and both files are searched for
   errors.

Pixel
-----

FD peak margin at ff_hot
   The first pixel left only 0.196 V between the FD peak and vdda during the
   transfer at ff_hot, from transfer-gate feedthrough and the follower's
   bootstrap. A transfer device at the 0.3 um minimum width, a narrow reset
   device and 0.8 fF of FD wire bring it to 0.342 V with the first pixel and
   0.368 V with the present one (``readout``, ff_hot).

Column line capacitance
   The first column line came to 1.04 pF against the planned 1.5 pF. The wire
   load is now 0.36 fF/um, since the line runs at minimum space beside its
   neighbours and under the row lines.

FD droop at 125 C
   The reset device's p+ drain sits in the n-well on vdda and leaks into FD at
   125 C, nearly all of it along the gate's edge. With the first pixel
   (reset device 0.3 um wide) it moved a dark line by 0.72 LSB at ss_hot and
   0.89 LSB at ff_hot between the crossings (``conversion``), which left the
   dark column's unquantised code at -0.13 LSB at ff_hot with a pedestal of
   1. That was the first attempt. Three more were made with the ``fd_droop``
   bench, which takes FD's drift over the 1.85 us dark interval with the
   transfer kick taken out.

   Attempt 2 balanced the p+ leakage with n+ junction on FD. The transfer
   device's drain drawn as a 0.15 um strip with 20 um of edge cancelled it to
   -0.11 to +0.12 LSB at ss_hot, ff_hot and ff at 3.135 V, but it added 1.1
   to 1.3 fF to FD, cut the conversion gain by 38% (``readout``), so that a
   full-scale column no longer fits the photodiode's well, and 9 um of strip
   does not fit a 3 um pixel. It was not kept. The kit's ``dantenna`` diode
   can't stand in for such a junction, because its model leaks about 2 nA at
   any size.

   Attempt 3 shortened the dark interval to 1.3 us in the bench alone. It
   gives 0.50 to 0.66 LSB, which misses the 0.5 LSB budget at ff, so the line
   timing was not changed.

   Attempt 4 is the present pixel. The first pixel's reset device was taken
   as 0.3 um wide, the minimum, but the kit's generator draws sg13_hv_pmos
   down to 0.15 um. At 0.15 um the leakage halves, and a 0.5 um by 0.6 um FD
   island on the transfer device's drain takes back about a sixth of what is
   left. The droop is 0.30 LSB at ss_hot, 0.42 LSB at ff_hot and 0.43 LSB at
   ff with 3.135 V (``fd_droop``), and 0.32 and 0.42 LSB on the whole channel
   (``conversion``), within the 0.5 LSB budget. With the pedestal of 2 the
   dark column's unquantised code is 1.50 LSB or more at every corner.

Noise
-----

Full-scale noise at 125 C
   The ``noise`` bench shapes the ``.noise`` spectrum with the CDS filter of a
   dark pixel's two decisions, 1.85 us apart, where the two ramps start, and
   of a full-scale pixel's, 12.06 us apart, since code 1023 lies 1021 clocks
   above the pedestal of 2. The bench had used 11.45 us and the first
   channel's G of 0.983. It now takes G from the ramp settings and holds FD at
   its reset level for the dark figure and 0.6 V lower, where a full-scale
   transfer leaves it, for the full-scale figure. The full-scale figure reads
   0.97 LSB at tt, 0.91 LSB at ss_hot and 1.04 LSB at ff_hot, against the
   project's goal of 0.8 LSB, and the dark pixel's read noise 0.55 to
   0.59 LSB (``noise`` at 125 C). With FD at its reset level the full-scale
   figure read 0.85, 0.81 and 0.90 LSB.

   Most of the full-scale figure is neither the follower's 1/f noise nor the
   chain's. FD floats between the two decisions, and the shot noise of the
   leakage into it, about 0.3 pA from the reset device's p+ drain at 125 C
   plus the n+ FD island, integrates on FD's 2 fF as a random walk. Its
   variance grows with the interval, and the CDS does not remove it. The
   table gives the column-referred contributions before kTC of C_H (148 uV)
   is added, with FD at its reset level, from a copy of the bench's deck in
   which ``.noise`` writes each device's contribution.

   .. list-table::
      :header-rows: 1

      * - Source
        - Dark, tt (uV)
        - Full scale, tt (uV)
        - Full scale, ss_hot (uV)
        - Full scale, ff_hot (uV)
        - 1/f share, full scale, tt
      * - FD leakage (reset drain, FD island, off transfer device)
        - 123
        - 329
        - 307
        - 354
        - 0
      * - Pixel follower
        - 117
        - 146
        - 144
        - 148
        - 91%
      * - Select device
        - 24
        - 24
        - 23
        - 25
        - 10%
      * - Column load
        - 50
        - 52
        - 49
        - 54
        - 23%
      * - S1
        - 27
        - 26
        - 24
        - 27
        - 0
      * - Preamplifier input pair
        - 132
        - 133
        - 126
        - 135
        - 20%
      * - Preamplifier mirror
        - 96
        - 94
        - 89
        - 97
        - 12%
      * - Tail, gain stage, bias masters and wires
        - 17
        - 17
        - 16
        - 18
        - under 10%
      * - Chain
        - 244
        - 401
        - 377
        - 424
        - 15%

   Over the full-scale interval the leakage holds 66 to 70% of the chain's
   noise power, 1/f noise 14 to 17%, most of it the follower's, and thermal
   noise 16 to 17%. At ff_hot the leakage and kTC alone read 0.77 LSB with
   FD at its reset level, so neither the chain's bandwidth nor a device's
   area can meet the goal alone. The leakage's noise in electrons is set by
   its current and the interval, and in the pixel only FD's capacitance, and
   with it the conversion gain, moves it in LSB. Three attempts were made,
   each on a copy of the project, and the goal stays unmet and listed in
   ``signoff/pending``. Attempts 1 and 2 were judged with FD at its reset
   level, as the bench then held it.

   Attempt 1 made the column load 4 um by 8 um, four times the area at the
   same W/L and current. The load holds 2% of the noise power, and a fifth of
   that is 1/f noise. The figure moved by 0.001 LSB at most, to 0.853, 0.810
   and 0.897 LSB at tt, ss_hot and ff_hot. It was not kept.

   Attempt 2 narrowed the chain's bandwidth with a gain stage input of 2 um
   by 3 um in place of 1 um by 2 um. Its gate halves the preamplifier's
   output pole, from 1.07 to 0.48 MHz at tt and 125 C on the schematic. The
   dark figure fell to 0.48 to 0.51 LSB, but the full-scale figure read
   0.810, 0.772 and 0.852 LSB, a miss at tt and ff_hot. The comparator's
   delay would double, so d and the drawn core would have to be taken again.
   It was not kept.

   Attempt 3 widened the pixel follower from 0.8 um to 1.4 um at L 0.6 um.
   Its gate raises FD's capacitance from 1.98 to 2.44 fF at tt and 125 C,
   and its area cuts its 1/f noise. With FD at its full-scale level the
   figure reads 0.834, 0.788 and 0.879 LSB, still a miss at tt and ff_hot,
   and 0.739, 0.707 and 0.770 LSB with FD at its reset level. The conversion
   gain falls from 42.1 to 34.1 uV/e- (``readout``, tt), so a full-scale
   column would need about 10300 e- of the photodiode's 11000 e-, against
   about 8500 e- now, and every line bench's charges would be taken again.
   The dark code stayed 3 (2.48 unquantised) at tt, the FD peak margin rose
   to 0.410 V at ff_hot (``readout``) and the droop fell to 0.34 LSB
   (``conversion``, ff_hot). It misses the goal and costs a fifth of the
   conversion gain and most of the well's margin, so it was not kept. The
   best figure is therefore the present design's.

   A pixel whose FD island is back on the transfer device's own drain loses
   the island's leakage and its capacitance. It read 0.844, 0.801 and
   0.887 LSB with FD at its reset level, and its droop grew to 0.48 LSB at
   ff_hot (``fd_droop``), so it was not counted as an attempt.

Benches
-------

Step charge over the corners
   A fixed charge gave a 100 mV step of 87 mV at ss_cold and 121 mV at
   ff_hot, since the photodiode model keeps back a share of a lit pixel's
   charge that changes with temperature and supply. The charge now follows
   both: the supply term through the well's starting level and the
   temperature term through a source that adds charge in the first 40 ns,
   since a deck knows its temperature only while it runs. The step is 99.96
   to 102.8 mV over the four corners (``conversion``). The deck does not know
   its process, so at the crossing corners the step ranges from 91 mV
   (ff_wcs) to 113 mV (ff at 125 C and 3.135 V), and the full-scale charge
   overshoots the range at two of them (see the crossing runs below).

Global count arrival in d_cosim
   With the count loaded 1 ns after the clock edge inside the Icarus image,
   the conversion runs at ss_cold and ff_hot stopped with "time reversal".
   Icarus runs ahead to the delayed event, and ngspice can then step back in
   time, which d_cosim can't undo. The cosim image loads the count on the
   clock edge itself, and the arrival window of 0.5 to 3.0 ns is held by the
   Icarus logic bench.

Global count's return to 0 in d_cosim
   The full-scale bench at 4x and ss_cold stopped with "time reversal" in
   the Icarus shim at 14.565 us, the clock edge at which the global count
   returns to 0 after the window, each time it ran. The bench now reads the
   codes 12 ns after the gain's signal window closes, once an unlatched
   column has taken full scale, and ends 1 ns later, before that edge.


Photodiode model
   A charge source ``i = ddt(q(v))`` oscillated and grew under Gear
   integration. The well is now a plain capacitor behind a charge-gated
   emission source. The transfer device's own source node (about 0.2 fF) is
   lifted by the transfer pulse, and a lit pixel's pd node follows it by
   conduction and stalls on the device's subthreshold tail, so part of the
   charge stays on pd. A two-pass run that starts pd where the last transfer
   left it cannot be used, because the logic runs through d_cosim, which does
   not survive an ngspice ``reset``. The charge is therefore set for the
   wanted column step, and the conversion figure compares the code with the
   step measured at the crossings of the same run.

Operating point of the channel
   With S1 and S2 open at the line start, the held node and the bottom plate
   of C_H float, the operating point failed and ngspice silently took a
   transient one. Floating nodes then drifted for microseconds, and a dark
   line read 10 LSB (``conversion``, tt). The line benches now set the state
   that the last line left on FD, the held node and the bottom plate, and the
   dark code reads 1.

Power bench run time
   The gate netlist on transistors sets the time step at every clock edge. The
   global count through d_cosim also forces ngspice's trtol to 1. The count is
   now a set of PWL sources written by ``scripts/global_count_pwl.py`` at build
   time, and the power deck runs with reltol of 1e-3, which brought one line to
   26.5 minutes on one thread (``power``, tt, run alone). The KLU solver saved
   about 12% over the first 0.6 us but stopped the run with a time step too
   small at the first crossing, so the deck keeps the default solver. The
   effect of the looser reltol on the line's power was not measured against a
   whole line at 1e-4.

Power bench integration
   With the revised logic and line timing, the power deck stopped with a time
   step too small just after a clock edge inside the reset window, at 1.84 to
   1.93 us (``power``, tt), under gear integration at reltol 1e-3, 5e-4 and
   with itl4 of 100 or looser abstol and vntol. Gear at reltol 2e-4, or with
   trtol 3, ran past it but took 25 to 60% longer, and one whole line with
   trtol 3 took 40 minutes under load (22.97 uW). Trapezoidal integration at
   reltol 1e-3 ran a whole line in 27 minutes with other runs beside it, and
   the deck now uses it. The cause inside the gate netlist was not found.
   Under trapezoidal integration the same line draws 23.85 uW (``power`` in
   the CI run), 0.9 uW more than under gear at trtol 3. Which of the two is
   closer was not settled, and both are well inside 30 uW. In the CI run the
   power bench started about 10 minutes in, after the dark and conversion
   runs whose rows come first, and took about 34 minutes, so the whole CI run
   took 48 minutes against its 40.

Power bench after the bulk change
   With the input pair's bulk on vdda, the power line stopped with a time
   step too small at 14.51 us, just after the signal window closed, in the CI
   run and again in a ``signoff sim`` of the same deck (``power``, tt). Plain
   trapezoidal integration lets the current on the clock pin ring, and the
   pin integral, which counts only the current into the pins, takes up the
   ringing until the step collapses. The deck now damps the trapezoidal
   steps with xmu of 0.4 and uses the KLU solver, and the line ran in 26
   minutes beside other runs at 23.21 uW (``power``, tt). With a 5 ns
   maximum step in place of 2 ns it gave 23.21 uW in the same time, so the
   step was kept.

Dark bench at one schematic sample
   One of the 30 mismatch samples of the dark bench on the schematic core at
   ss_hot (sample 12) stopped with a time step too small at the reset
   crossing. The 120 runs on the extraction, which CI makes, all completed.

Power bench start
   The first power run skipped the operating point (``uic``) because the gate
   netlist seemed unlikely to converge. The column load's bias line then
   charged its 10 pF from zero for 4 us, the column never reached its reset
   level in time, and the line latched 1023 at a column power that was too
   low. With the held state set as in the other line benches, the operating
   point converges with the gate netlist, and the run starts from it.

Model bench integration
   Under gear integration some of the model bench's overdrive steps stopped
   with a time step too small at the decision (tt), and under trapezoidal
   integration one level's crossing stopped the same way at ff_hot. The core
   runs now use trapezoidal integration with 1e13 ohm from every node to
   ground, which runs every pass at every corner. That shunt draws 0.08 pA
   from the held node, 0.01 LSB over a line. Gear and trapezoidal integration
   gave the same delays to within 0.2 ns where both ran.

Sampling switch opening in the model's core runs
   The lowest level's crossing comes about 14.5 us into a pass. With the line's
   own S1 timing, S1 opened at 14.6 us and its channel charge moved the bottom
   plate by 85 mV, which carried the held node away from the ramp and left no
   decision. The core runs hold S1 closed for the whole pass.

The row
-------

Column-load bias line at the row change
   Between rows every column line falls to about 0 V and each load enters
   deep triode. With the other 1279 columns on every shared line and the
   first bench's network (1:1 masters, vbload behind 10 kohm on about 10 pF,
   a 500 ohm ramp buffer), the dark column made no signal crossing at any of
   the four corners, with the rest of the row dark or at full scale, and the
   100 mV column read 116 to 146 with its reset crossing at 16.5 to
   19.0 clocks (``conversion`` with that network set by ``--at``). The master is now
   64 loads in parallel, with 100 pF at each array edge, so the line settles
   in tens of nanoseconds. The row bench puts the dark column's code after a
   full-scale row within 0.001 LSB of its code after a dark row at every
   corner (``row``).

m stops at the kit's nested capacitors
   An instance's m reaches the kit's transistors, whose subcircuits take m,
   but not a cparasitic or a cap_cmim nested inside a cell. The first rest of
   the row therefore had one column's FD wire, column line wire and C_H
   beside 1279 columns' devices, and its full-scale columns stepped by
   0.78 V in place of about 0.47 V (``conversion``, tt, rest at full scale).
   The wire loads of the pixel and the column line are now plain capacitors
   with the kit's wiring factor cap_cpara, which m scales, and the other 1278
   holding capacitors of the rest stand on the core's labelled plates as the
   kit's cmim_core model. A two-element check gave 10 pF for ten 1 pF
   capacitors scaled this way, and 1 pF through a nested cparasitic.

Streak through the ramp
   With the rest of the row in place and the ramp buffer of the first bench
   (500 ohm), the dark column read 2.57 LSB with the rest of the row dark and
   3.66 LSB with the rest at full scale, which latches a dark code of 4
   (``conversion``, tt). Runs that gave the rest a line of its own, one at a
   time, showed the cause: a separate ramp brought the difference to 0.20 LSB,
   while separate vbload, vbtail or vbgain lines left it at 0.8 to 1.2 LSB.
   The ramp's load depends on where each held node lies against it, so a
   bright rest of the row, whose held nodes lie far below the ramp at the dark
   column's signal crossing, is likely to change the ramp's lag there. The
   waveforms were not taken apart further. With a 50 ohm
   buffer at each array edge and the line's 110 ohm the difference is
   0.06 LSB, and with 10 ohm it was 0.15 LSB (both tt, 1:32 bias masters).
   The ramp generator must therefore drive the row from both edges at 50 ohm
   or less, which the datasheet states.

Tail bias line
   The 1280 preamplifier tails follow the input common mode, and their drains
   kick vbtail through the ramps. With a 1:32 master and 20 pF at each edge
   the dark column read 2.87 LSB against 2.28 LSB with a 1:128 master and
   100 pF, in both images alike (``conversion``, tt, 50 ohm ramp buffers). A
   column alone had read 2.33 LSB. The tail and gain stage masters are now 128
   column devices each with 100 pF at each edge, and the column-load master 64
   loads with 100 pF, and the dark column reads 2.45 LSB in the row
   (``conversion``, tt).

Line run time
   With the rest of the row, a dark run took 48 s (tt), against the 30 s that
   120 such runs a CI run can afford. The clock reached the logic
   bridge through 200 ohm into 10 fF, a time constant of 2 ps that set the
   time step at every clock edge. The bridge draws no current, so the clock
   now drives it directly, and the power deck, whose clock meets transistor
   pins, keeps its driver at the pin. The rest's synchroniser flip-flop, 25
   transistors that only load its cmp, is now its D pin's Liberty capacitance.
   A dark run now takes 17 s and a conversion run 1.4 minutes (tt, each run
   alone through ``signoff sim``).

Power bench in the row
   With the rest of the row, the power line stopped with a time step too
   small at the reset crossing (1.86 to 1.97 us, trouble at the s2 node),
   under trapezoidal integration damped by xmu 0.4 with and without KLU, and
   under gear at reltol 1e-3 (``power``, tt, runs to 2.6 us). Damping by xmu
   0.2 ran past it, and the whole line then ran. That line latched 842, about
   420 mV, since its fixed charge of 7000 electrons was older than the
   photodiode model's present share. The power line now takes the full-scale
   charge of the other line benches.

Power bench on the routed logic
   The power line ran the analog blocks and the synthesised gates on
   transistors in one run, which took 19.8 minutes on an idle machine. Run
   alone on the flow's routed netlist, with 117 cells, the logic on
   transistors took 22 minutes for one line by itself, at 37 time points a
   clock and four Newton iterations a point (a copy of the logic part's deck
   with cmp from a bench PWL, all 1736 clocks). Nearly all of that is the
   evaluation of the cells' PSP transistors. A reltol of 3e-3 with a trtol
   of 30 took 19 minutes for the same line, and a longer largest step,
   ngspice's bypass and undamped or gear integration each saved under 10% or
   cost time on a 0.3 us stretch, so none was kept. The run whole, with the rest of the row, stopped
   with a time step too small at the signal window's opening (3.51 us, at
   the reset_window node) under the deck's damped trapezoidal integration.

   The ``power`` bench therefore runs in two parts. The analog part is the
   line with the column's logic in d_cosim, which takes under a minute and
   gives every analog supply's charge, cmp's and the windows' waveforms and
   the column step. The logic part runs the routed netlist on transistors,
   with its extracted net loads, driven by those waveforms, the line's clock
   and the count bus. Between two events of the logic's inputs, every clock
   cycle repeats once the logic has settled, or with the count running the
   same cycles of its low bits. The logic part runs 72 cycles of such a
   stretch, which covers the hold-and-go counter's 64, then 64 cycles whose
   mean charge stands for the cycles that it skips, and resumes 8 cycles
   ahead of the next event. The full-scale line skips 903 of its 1736
   cycles, and the logic part simulates 8.33 us. The bench took 10.8 minutes
   on one thread beside two other runs (``power``, tt), 54 s of it the analog
   part. The routed logic latched 956, as the logic in d_cosim did, against
   a step of 477.4 mV (-0.08%).

   The two parts were compared once with the whole line on transistors, the
   analog blocks and the routed logic in one run (``make power-whole``'s
   deck, ``benches/power/whole_line.sp``). Under the deck's first damping,
   xmu of 0.2, that run stopped with a time step too small at 3.51 us, where
   the signal window opens, and with ``rshunt`` of 1e12 added it stopped at
   13.9 us in the logic. With xmu of 0.1 it ran the line in 25.6 minutes
   (ngspice on the deck that ``make power-whole`` wrote, with the damping
   changed, which the deck now carries). The table gives both at tt.

   .. list-table::
      :header-rows: 1

      * - Part (uW)
        - Two parts (``power``)
        - Whole line
      * - Pixel follower and column load
        - 7.456
        - 7.461
      * - Preamplifier
        - 4.961
        - 4.961
      * - Gain stage
        - 1.123
        - 1.123
      * - Column logic
        - 9.450
        - 9.335
      * - Clock tree
        - 0.008
        - 0.008
      * - Clock and count pins
        - 2.668
        - 2.636
      * - Bias masters' share
        - 1.031
        - 1.031
      * - Column
        - 26.697
        - 26.555

   The two parts read 0.53% above the whole line, the logic 1.2% above it
   and the pins 1.2% above it, and both latched 956. Which of the sampled
   stretches, cmp's load or the analog part's waveforms carries the logic's
   difference was not taken apart.

The row on its rails
--------------------

Supply and return lines
   Every line bench now reaches its columns and the rest of the row through
   the row's lines: vdda and vss on TopMetal2, the gain stages' vddg and vssg
   and the logic's vddd and vssd on TopMetal1, each 3.84 mm at the kit's
   high-resistance corner, fed at both array edges through 0.2 ohm of pad
   and bond wire, with 500 pF between each supply and its return at each
   edge. The rest of the row is one instance, so its current enters each line
   at the quarter points, which drops I R / 8 at mid-row as the current spread
   along the line does, and the judged columns hang at mid-row.

Pixel and column line on the array's ground
   The first runs on the rails put the pixel, its photodiode and its column
   line on the column's vss. The photodiode's charge is set by an initial
   condition against the bench's ground, so with vss 4.3 mV above it the well
   started 4.3 mV off its set charge, and the 100 mV column stepped by
   99.7 mV in place of 101.3 mV (``conversion``, tt, with and without the
   rails). The pixel and its column line lie in the array, whose ground is
   the pads' own and carries no column current, so they now sit on the
   bench's ground. The step is then 101.4 mV.

Column loads against the row's return
   Each load's gate is held against the master's ground at the array edge,
   while its source sits on the row's return, 4.3 mV higher at mid-row with
   10 um lines. That cut every load's current by a few percent, which moved
   the dark column from 2.45 to 2.52 LSB at tt (the rails taken out in a copy
   of the same run gave 2.43), and the dark code at 8x and ss_cold from
   +1.36 to +1.69 LSB above the pedestal, past the project's 1.5
   (``conversion`` at both corners). Two changes bring it back. The master's
   source now follows the return where it sits at its mean drop, through a
   sense line and a buffer at the edge, so a load's drive errs by a third of
   the mid-row drop at mid-row and by two thirds the other way at the edges.
   vdda and vss are 16 um wide in place of 10 um. The dark column then reads
   2.46 LSB at tt, and the dark code at 8x and ss_cold is +1.14 LSB above the
   pedestal (``conversion``). A column at an edge, whose load errs the other
   way, was not run. By the figures above it would read about 0.1 LSB lower
   at 1x, which the black level's margin covers.

A lit column's streak through the shared return
   Each gain stage draws about 1 uA while its output is low and none once it
   trips. A dark row's 1279 other columns stop theirs at the dark crossing,
   and with the stages returning on vss that current left the loads' return
   while a lit column was still ramping. The design review measured 1.1 LSB
   on a 0.84 ohm return at ss_hot. The same design on this bench's rails
   (the gain stages' ports tied to vddd and vss in a copy, the load master's
   ground at the edge) gave the figures of the table below as before. The
   gain stage now runs from vddg and returns on vssg, lines of their own, and
   the vbgain master sits on vddg with its decoupling, so the switched
   current no longer flows in the loads' return. The switched 1.3 mA moves
   vddg and vssg at mid-row by about 1.6 mV each, in directions whose effects
   on the trip partly cancel. The sense of the load master's ground also
   follows the return's dynamic part: with the sense and the old gain stage
   the lit column's streak was 0.106 LSB at tt and 0.103 LSB at ss_hot.

The row counting on the logic's supply
   Every counter runs from the reset window's edge 0 to its reset crossing,
   so the whole row counts at a dark row's reset decision and none counts at
   its signal decision. The rest of the row carries its logic current as a
   bench model that runs one column of the rest's logic in the d_cosim image
   and draws 25.7 fC a clock, 314 fC more while the counter's clock gate
   runs and 64.5 fC more while the synchroniser's does, spread over each
   cycle. The charges were fitted over the 833 cycles that the power bench's
   logic part simulated on the routed netlist at tt (sign-off run of
   2026-12-23), with the counter's and the synchroniser's gated clocks saved
   in a copy of its deck. The row's counting draws about 40 mA more and
   takes vddd at mid-row from about 8 mV to about 40 mV below its pads
   (``conversion``, tt). With the gain stage on vddd, a row whose
   rest crossed 15 LSB before the lit column read it 0.65 LSB apart (tt and
   ss_hot), and the black level at ss_hot fell to 0.84 LSB (``row`` on the
   copy with the sense of the load master's ground). On vddg the gain stage
   no longer sees the logic's supply.

Streaks before and after the gain stage's own lines
   Before is the design as it was, the gain stages' ports tied to vddd and vss
   in a copy and the load master's ground at the array edge, on the same
   rails (``row`` at each corner on that copy, 2026-12-24). After is the
   design as built (``signoff sim signoff/boncolumn.toml row`` at each
   corner, 2026-12-24). Unquantised codes, LSB.

   .. list-table::
      :header-rows: 1
      :widths: 40 15 15 15 15

      * - Figure
        - tt
        - ss_hot
        - ss_cold
        - ff_hot
      * - Lit streak before (goal at most 0.25)
        - 0.626
        - 0.636
        - 0.519
        - 0.697
      * - Lit streak after
        - 0.030
        - 0.038
        - 0.036
        - 0.040
      * - Early streak before (goal at most 0.25)
        - 0.311
        - 0.250
        - 0.312
        - 0.373
      * - Early streak after
        - 0.120
        - 0.106
        - 0.169
        - 0.063
      * - Dark streak before (goal at most 0.25)
        - 0.064
        - 0.106
        - 0.108
        - 0.036
      * - Dark streak after
        - 0.060
        - 0.076
        - 0.095
        - 0.029
      * - Black level before (goal at least 1.0)
        - 1.373
        - 0.797
        - 1.395
        - 0.741
      * - Black level after
        - 2.459
        - 1.900
        - 2.428
        - 1.918

   Before, the lit column missed its goal at every corner, the early rest
   missed it at three, and the black level fell below 1 LSB at the hot
   corners, where the row's counting lowers vddd at the reset decision alone.

Power bench's logic part on the rails
   With the rails in the analog part, the logic part's run stopped at 6.03 us
   on a time step too small under trapezoidal steps damped by xmu 0.2, and
   at 1.84 us with xmu 0.1 (``power``, tt, runs of the logic deck alone). With
   xmu 0.3 it ran through and latched 955, and it now runs so, with a second
   pass by gear for a run that stops short.

CI wall time
   With the rails, the fourth row case and the rest's logic, ``.ci/run`` on a
   clean clone took 40 min 38 s, against 27 min 40 s before. The sign-off's
   spec stage took 34 min, and its planted faults 5 min more. The
   conversion, full-scale and model benches ran until 20 to 27 min into the
   stage, and the row bench, whose four cases of two lines take 22 to 25 min
   a corner, started 10 min in, after the locked rows' runs. The wall time is listed in
   ``signoff/pending``.

Row bench time step
   With the rails, the row bench's first case stopped at tt with a time step
   too small at 0.39 us under gear. A second transient in the same run, after
   a reset, ran the analog part by trapezoidal steps but left the logic with
   no outputs, since the logic's image runs once a process. The bench now
   takes such a case again in a new run with trapezoidal steps.

Column logic
------------

Asynchronous resets at time zero
   A reset that is already low at time zero makes no edge, so state stayed
   unknown. The testbenches drive rst_n from X to 0 at 1 ns, and the d_cosim
   wrapper holds rst_n high for the first picosecond.

One Icarus image a run
   Two ivlng instances in one ngspice run fail ("This VVP simulation has
   already run"), and a d_cosim port wider than 32 bits hangs. One image holds
   the global counter, two columns and one column of the rest of the row,
   with ports of 13, 13, 10 and 2 bits (the rest's clock gate enables).

Smoke deck behind the gain settings
   ``make cosim-smoke`` stopped on an undefined parameter once the line
   timing took the signal ramp's head start, since its deck sets the ramp
   settings by hand and lacked signal_head. The deck now sets it to 0, as at
   unity gain, and again gives codes 2 and 100.

Unknown clock
   In Verilog, 0 to X and X to 1 are both rising edges. The bridges into the
   logic therefore have no band between their thresholds.

Synchroniser sampling behind the clk port
   The synchroniser's first stage is clocked 0.07 ns (fast) to 0.18 ns
   (slow) after the clk port's rising edge, through its clock gate. With the
   latency-balanced clock tree of the first routed logic this was 0.55 to
   1.44 ns. A comparator crossing that arrives less than this after a port
   edge is taken by that edge, where the testbench's zero-delay reference
   expects the next one, and 12 lines failed on the first routed run at
   slow. The code is the difference of the two crossings and does not
   change. Each routed run of the testbench now moves every crossing by the
   sampling delay that OpenSTA gives for its corner.

Line-start check against routed delays
   The testbench checked that valid had cleared 1 ns after edge 0 of the
   reset window. The routed clock-to-valid delay is 0.8 to 1.9 ns, so every
   line failed. The check now runs 4 ns after the edge, with the same result
   on the RTL.

Code latch timing
   The code latch is timed as a latch, with no exception. OpenSTA checks its
   setup against the falling edge after the count's launching edge, borrowing
   from the rising edge that opens it (2.24 of 4.73 ns at slow), and its hold
   against the falling edge a cycle earlier (4.76 ns at slow). A ``-setup 0``
   multicycle on the count inputs moved the check a cycle early and failed by
   7.6 ns, and was removed. OpenSTA reports a borrowing latch input at zero
   slack, so the flow's worst setup slack reads 0.000 ns. The next worst
   setup paths have 3.88 ns (``make -s flow-bench``, slow).

Clock tree on the free-running clock
   The stock clock tree step built a tree on every clock net, the clk port's
   included, and balanced the latency of every sink through the clock gates
   with 14 delay buffers. Eleven sg13g2_buf_2 sat on clk ahead of the
   synchroniser and state clock gates (clkbuf_0_clk, two leaf buffers and
   delaybuf_6 to 13), of 35 tree buffers in all. OpenSTA's report_power at
   the typical Liberty with its default activity gave the eleven 28.1 uW at
   100 MHz and the whole tree 71.4 uW, against the specification's 30 uW for
   the column. The flow now builds a tree on the code latch's gated clock
   alone, whose ten latches exceed the fanout of 8, with latency balancing
   and dummy loads off (``-clk_nets code_store_gate -no_insertion_delay
   -dont_use_dummy_load``). The clk port drives the two clock gates directly,
   the tree holds 3 buffers, and the repair after the tree adds one hold
   delay cell on the synchroniser's output. The routed logic has 117 cells in
   place of 148. ``make -s flow-bench`` reads 2 cells on the clk net, a worst
   hold slack of 0.129 ns (fast) and no violations, and ``make -s
   logic-bench`` passes. The same report_power reads 121.9 uW in place of
   187.9 uW. It runs every gated clock at the full rate, so both figures
   overstate the column, whose power the ``power`` bench takes on the routed
   netlist.

Gain modes
----------

At gain g of 2, 4 or 8 the ramp falls G x 0.5 mV / g a clock, and V_TOP,
d, the signal ramp's head start and the pedestal are set for each gain in
``benches/ramp_settings.sp``. The figures below are from ``signoff sim
signoff/boncolumn.toml conversion full_scale --corner CORNER --at gain=G``
at each gain and corner unless they name another run.

The reset crossing moves later as the slope falls
   With d of 15 clocks, as at unity gain, and V_TOP 31 steps above V_AZ,
   the dark column's reset crossing fell on clock 32.7 at 2x, 35.4 at 4x
   and 40.0 at 8x at tt, and on 26.8 to 54.2 over the corners at 8x. The
   comparator's delay grows as the ramp slows, 167 ns at 1x, 188 ns at 2x
   and 289 ns at 8x (316 ns at ss_hot), and the held reset level's offset
   from V_AZ, which the auto-zero and the column's settling after the
   pixel's reset leave (about +0.3 mV at tt, +1.16 mV at ss_hot and
   -0.48 mV at ff_hot at 8x), counts g times more clocks. d is now 17, 20
   and 23 clocks at 2x, 4x and 8x. At 2x and 4x it centres the reset
   crossings over the four corners, and at 8x it centres the dark bench's
   mismatch samples at ss_cold and ff_hot, the two ends of the spread (see
   Counter width). The model bench's core runs, on an ideal column, put the
   crossing 5 clocks earlier than the conversion bench at 8x and tt, since
   they do not see the column's settling after the pixel's reset.

No signal crossing at 8x and ss_hot
   With the signal ramp starting at V_TOP, as at unity gain, the dark column
   at 8x and ss_hot had no signal crossing. After the transfer the dark
   column rises about 84 mV and slews back on the small load current of
   ss_hot, and at 3.34 us the held node was still 1.2 mV above its reset
   level, above the ramp's top. Raising V_TOP to 3 mV over V_AZ at 8x, with
   d of 43, moved the ff_hot reset decision to 2.326 us, after the transfer
   starts at 2.30 us, and was not taken. The signal ramp now starts
   signal_head steps above V_TOP, where it sits from the transfer on, and
   its window opens as many clocks later, so the code is unchanged. Head starts
   of 8 to 24 steps were run at 8x:

   - 24 steps, V_TOP 27 steps, d 22: every corner converted, but the dark
     code at ss_cold was P + 1.86 LSB, past the goal of P + 1.5;
   - 8, 12 and 15 steps (V_TOP 31, 31 and 27 steps): the dark code at
     ss_cold P + 0.73, + 1.07 and + 1.38 LSB, at ss_hot P - 17.2, - 11.2 and
     - 12.2 LSB;
   - 12 steps, V_TOP 31 steps, d 26, with the dark bench's 30 mismatch
     samples at each corner (``make gain-record``): one sample at ss_hot had
     no signal crossing at all, since its held node after the transfer lay
     above the ramp's start, so a dark pixel would read 0;
   - 16 steps, d 23, 30 samples at ss_hot: every sample crossed, but the
     one whose reset crossing came earliest (clock 11.9) crossed 5.8 clocks
     before its signal window opened, and latched 13 for an unquantised 7.3
     (P of 25 in that run). The nominal corners gave P + 0.36, - 8.56,
     + 1.36 and - 4.07 LSB at tt, ss_hot, ss_cold and ff_hot;
   - 20 steps, d 23: P + 1.53 LSB at ss_cold, past the goal.

   A head start of 16 steps is taken, the most that holds the dark code at
   ss_cold. The early sample at ss_hot stays listed. With d, the head start opens
   the 8x signal window at 3.74 us, and it closes at 14.74 us, after the
   ramp has returned to V_AZ (14.55 us) and S1 has opened (14.60 us). A held
   level below the ramp's end then never crosses and reads 1023 with
   overrange, as at unity gain.

Dark code below the pedestal at 8x and ss_hot
   The dark column reads 8.6 LSB below P at 8x and ss_hot, 0.54 mV on the
   column. The column is still coming back from the transfer when the
   signal ramp meets it, so its signal crossing comes early, and FD's own
   tail (0.3 mV) and the hot drift of the column between the crossings add
   to it. The pedestal holds the dark code above zero: P is the smallest
   whole number that keeps the dark code three times the noise estimate at
   125 C above zero at every corner. That gives 2, 6, 14 and 22 at 1x, 2x,
   4x and 8x, set by ss_hot at every gain above 1x (at 8x, 3 x 4.41 LSB of
   noise over a dark code 8.56 LSB below P).

Model INL at high gain
   The first model at 8x gave an INL of 10.4 LSB and a code 8 LSB above the
   transistors' for the 12.5 mV step (``model`` at tt). There were two
   causes. The column sweep fell at 0.1 V/us over 560 mV, so at 8x only
   seven of its points fell inside the 70 mV range, and the held node lagged
   the fast sweep where the input pair is active. The sweep now covers
   0.56 V / g in 5.6 us, which left an INL of 4.38 LSB with the step's code
   within 1 LSB. The rest came from how the model composed the code: the
   held node after the transfer from the sweep, then the ramp's fall to it
   from six level runs. At 8x V_TOP is only 1.9 mV above the held reset
   level, inside the pair's linear range, and the held node's coupling to
   the column falls from 0.94 to 0.87 over the first 10 mV of step and comes
   back to 0.95, so six levels could not follow the fall against that held
   level. The held node floats from the auto-zero on and the pair is at
   balance at every crossing, so the level at which the ramp meets it is a
   smooth function of the column step even where the held node after the
   transfer is not. The model now takes the fall against the column step at
   its six level runs. The INL at 8x and tt became 0.47 LSB and at unity
   gain 0.117 LSB (0.125 before), and on transistors 2.5 mV and 6.25 mV
   steps at 8x and tt read 66 and 126 against the model's 65 and 125 (head start
   of 12 steps, P of 25).

Counter width at 8x
   The dark bench's 30 mismatch samples at 8x put the reset crossing on
   clocks 5.67 to 19.40 at ss_cold and 32.06 to 49.43 at ff_hot with d of 26
   (``make gain-record``, head start of 12 steps), a margin of 5.2 clocks at
   ss_cold against the 8 that the window needs. d of 23 moves every
   crossing 3 clocks later and leaves 8.17 clocks at ss_cold and 8.07 at
   ff_hot, so the 6-bit counter stays. The margin is thin: three sigma from
   the two corners' means spans 47 clocks, more than the 44 that the window
   holds with 8 clocks at each end. A wider counter would not help, since
   the reset phase at 8x has no time to spare either: the latest of ff_hot's
   reset decisions comes at 2.254 us, 4.6 clocks before the transfer.

Model bench's line at 8x and ff_hot
   The model bench's own transistor line at 8x and ff_hot had no reset
   crossing: its first crossing after 1.5 us was the signal's, and both
   columns set reset_miss (``make model-record``). Its ideal column carries
   no pixel reset, and the held node just after the auto-zero sat 0.67 mV
   below V_AZ, 43 steps under V_TOP, so with the comparator's 330 ns the
   decision fell at the transfer. In the conversion bench, with the pixel,
   the same corner crosses on clock 46 at 2.19 us. The bench now stops on a
   line whose first crossing comes after the transfer starts, so the record
   lists that corner as failed instead of comparing codes against a step of
   0 mV. The model's own figures at that corner come from its core runs and
   are printed with it.

Crossings of the specification's ranges
---------------------------------------

Each block's shortest bench was run once, outside CI, at the crossings of
the specification's ranges, on the drawn core's extraction: slow and cold
(ss, -40 C, 3.135 V), fast and hot at the low supplies (ff, 125 C, 3.135 V
and 1.08 V), and passives against transistors (ss devices with bcs
resistors and capacitors at 125 C and 3.135 V, ff devices with wcs at -40 C
and 3.465 V). The corners are in ``signoff/crossings/crossings.toml`` and
the runs are made by ``make crossings``. The table is from the run of
2026-12-23 with the rest of the row in the line benches. Every row met. The
run before the row, after the input pair's bulk moved to vdda, also met
every row.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - ss_cold
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - FD peak margin, V (``readout``)
     - 0.411
     - 0.387
     - 0.394
     - 0.388
   * - FD droop, LSB (``fd_droop``)
     - 0.01
     - 0.40
     - 0.30
     - 0.00
   * - Auto-zero settling, us (``autozero``)
     - 0.566
     - 0.564
     - 0.572
     - 0.560
   * - Phase margin, deg (``stability``)
     - 87.0
     - 86.2
     - 86.8
     - 86.8
   * - Dark code, unquantised (``conversion``)
     - 2 (2.42)
     - 2 (1.86)
     - 2 (2.13)
     - 3 (2.34)
   * - Step, mV, and its code error (``conversion``)
     - 100.1, +0.37%
     - 113.0, +0.04%
     - 111.3, -0.26%
     - 91.3, +0.81%
   * - Full-scale step, mV, and its code error (``full_scale``)
     - 473.0, +0.11%
     - 485.5, -0.51%
     - 477.0, -0.63%
     - 435.7, +0.29%
   * - INL, LSB, and the model against the 100 mV step, LSB (``model``)
     - 0.13, 1
     - 0.18, 0
     - 0.19, 0
     - 0.10, 1

At ff_hot_low and ss_bcs the full-scale bench's charge, which follows only
the temperature and supply, gave 527 and 516 mV, past the range, and read
-3.1% and -1.0%. Those two were run again with 7300 electrons in place of
7930 (``--at full_electrons=7300``), which the table gives. The step of the
conversion bench is outside its 100 mV +-10% at ff_hot_low and ss_bcs for
the same reason, and its code error is still within 0.3%. The ``row`` bench
ran at the same four corners (``signoff sim signoff/crossings/crossings.toml
row``): the row change is 0.001 LSB at most, the streak 0.043 to 0.096 LSB,
the dark code 3 at most and the step's code error within 0.85%, with no flag
errors.
