Design review
=============

The architecture was reviewed against the specification before design work
started. Each finding is listed with its failing case, its severity, the fix
that the design carries and the run that covers it. Benches are named as in
the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - PMOS reset with its drain on vdda and its gate at a fixed 3.3 V sits
       at V_SG of 0 to +0.165 V when off, and its subthreshold current
       refills FD at ff_hot between the two crossings.
     - high
     - Reset drain on the separate reference vrd = vdda - 0.6 V, row controls
       swing to vdda at every corner, rst_n rises in 30 ns.
     - ``conversion`` prints ``droop_lsb`` (goal: at most 0.5 LSB at every
       corner, open at ss_hot and ff_hot).
   * - 2
     - FD reset to vdda is kicked above the n-well by the transfer gate and
       the reset turn-off, and the reset drain junction conducts.
     - high
     - FD resets to vrd. The FD peak during the transfer must stay 0.3 V
       below vdda at 125 C.
     - Row ``fd_peak_margin`` of the ``readout`` bench (at least 0.3 V at
       every corner), and a goal on the same figure of ``conversion``. The
       planted fault ``reset_drain_on_vdda`` must fail the row.
   * - 3
     - A PMOS sampling switch stops tracking a full-scale column near 0.75 V
       at ss_cold.
     - high
     - S1 is an NMOS with its gate at vdda, sized at both ends of the column
       range.
     - ``conversion_step`` at ss_cold.
   * - 4
     - Gain stage trip, S2 injection, synchroniser latency, the preamplifier
       output pole and the gate-drain kick together push the reset crossing
       out of its 64-clock window.
     - high
     - V_AZ near the gain stage trip point, preamplifier gain of 100 or more,
       ramp top centred on the shift d taken once at typical, and reset_miss
       for a reset ramp with no crossing.
     - ``conversion`` prints ``reset_count`` (goal: 1 to 62 clocks);
       ``logic_bench`` holds the reset_miss case.
   * - 5
     - Ungated synchroniser, counter and code register draw 28 to 52 uW of
       clock power alone.
     - high
     - Clock gating, at most two flip-flops on the free-running clock, code
       held in level latches, logic budget 9 uW.
     - ``column_power`` at typical, with the routed netlist on transistors.
   * - 6
     - A negative code latches the previous line's 1023.
     - high
     - Global count reads 0 from the line start, a fixed latching edge,
       negative codes clip to 0.
     - ``logic_bench`` at codes -5, -2, -1, 0, +1, 1022 and over-range.
   * - 7
     - The sigma of integer dark codes measures quantisation, not mismatch.
     - medium
     - The dark figure is the unquantised code from the comparator's edges,
       printed beside the latched code.
     - ``dark_sigma`` is taken on ``dark_code_lsb``, printed beside
       ``latched_code`` and their difference ``code_agreement_lsb``.
   * - 8
     - The power bench on one thread sets the CI critical path.
     - medium
     - The power bench is listed first with its own minutes, and faults are
       aimed at short benches.
     - CI wall time, reported with each run.
   * - 9
     - The follower's time constant is 55 to 70 ns, not the first estimate,
       and 1280 C_H exceed the recommended total MIM area.
     - low
     - Settling is stated from the start of the transfer to the earliest
       crossing, the photodiode model finishes its transfer in the first
       half of the pulse, and the datasheet notes the MIM area.
     - ``conversion`` prints ``settle_lsb`` at 3.6 us (goal: at most
       0.25 LSB), and ``readout`` prints the same from the pixel alone.

Second review of the plan
-------------------------

A second reading of the plan and the specification, with no simulation,
gave four cases. Each is listed with the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - At full scale both preamplifier inputs cross near V_AZ - 0.53 V, where
       the PMOS input pair has little V_SD left, so the crossing delay differs
       from the reset crossing's. No row converted a code above 250 on
       transistors, and the model took delay against overdrive at one common
       mode.
     - high
     - A ``full_scale`` bench converts a column about 480 mV below its reset
       level at every corner, and prints the code against the step measured
       in the same run, the inputs' common mode at the signal crossing and
       the delay shift against the reset crossing. The model takes delay
       against common mode as well as overdrive.
     - Goal ``review_full_scale`` (within 2%) at every corner. The ``model``
       bench takes the crossing delay at six common modes from V_AZ down to
       V_AZ - 0.54 V and the delay against overdrive at each, and rows ``inl``
       and ``model_agreement`` judge it at every corner. Its first runs found
       the delay bending with the common mode, which moved the input pair's
       bulk to vdda. The planted fault ``pair_bulk_on_source`` must fail
       ``inl``.
   * - A2
     - The comparator and synchroniser delay (d = 15 clocks) used up the
       early side of the reset window, and a comparator that had tripped
       before the ramp fell read a short reset count with no flag, so every
       code of that column read high.
     - high
     - Each window opens d clocks after its ramp starts to fall, the ramp top
       is V_AZ + 31 LSB, and reset_miss is also set when the crossing is
       already there at the reset window's edge 0.
     - ``logic_bench`` (crossings before the window, before edge 0 and at
       edge 1), and the ``early_crossing`` bench on transistors (rows
       ``early_crossing_flagged`` and ``early_crossing_clear``).
   * - A3
     - The dark-sigma row judges the unquantised code, which leaves out the
       rounding of the two crossings.
     - high
     - The row keeps the unquantised code, since the latched codes of one
       corner are often all equal. A goal bounds sqrt(sigma^2 + 1/4), the
       rounding of two crossings that share a phase being f(1 - f) at most
       1/4 LSB^2.
     - Goal ``dark_sigma_rounded`` (at most 0.7 LSB) on the worst corner's
       sigma of ``dark``.
   * - A4
     - The code latch's closing edge and the global count's arrival were not
       defined, so a latch enabled by a carry pulse could close while the
       count changes and hold a torn code.
     - high
     - The latch is transparent only for the high clock phase after the
       carry edge and closes on the falling edge. The global count arrives
       0.5 to 3.0 ns after the column's rising clock edge.
     - ``logic_bench`` runs every fixed line with the count arriving at
       0.5 ns and at 3.0 ns, on the RTL, on the gates and on the routed
       netlist with its delays at the slow and fast corners. The flow times
       the count inputs against the latch (rows ``flow_setup_slack`` and
       ``flow_hold_slack``).

Second round
------------

The plan was revised after the first whole channel, and the revision was
read again against the specification and the measured figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - With the reset device's n-well on vrd, the transfer kick lifts FD
       0.26 V above the well at ff_hot and the junction discharges FD by tens
       of millivolts.
     - high
     - The well stays on vdda with the FD peak rule, and the droop is cut on
       its own. The pedestal of 2 LSB meets the black level once the droop is
       0.76 LSB or less at ff_hot.
     - Row ``fd_peak_margin``, goal ``review_black_level`` (at least 1.0 LSB
       at every corner) and goal ``review_droop``.
   * - 11
     - Extraction renames the bottom plate that the line benches set with
       ``.ic``, so it would float from the line start.
     - high
     - ``top``, ``bottom`` and ``out`` are nets of the core itself, labelled
       in the layout's top cell. Each line bench prints how far the held
       state at time zero is from the state it set. The wire loads moved to a
       file that only the schematic noise bench includes.
     - Rows ``held_state_conversion``, ``held_state_dark``,
       ``held_state_full_scale`` and ``held_state_power`` (at most 1 mV).
   * - 12
     - The latched dark codes of one corner are often all equal, which a
       sigma can't take, and rounding adds up to 1/4 LSB^2, not 1/6.
     - high
     - As case A3.
     - Row ``dark_sigma`` and goal ``dark_sigma_rounded``.
   * - 13
     - Build, power bench and the core's analog configuration in series
       exceed the CI ceiling.
     - low
     - The analog configuration runs beside the power bench.
     - CI wall time, reported with each run.
   * - 14
     - An interdigitated input pair needs fingers that the schematic lacked.
     - low
     - The input devices have two fingers each (ng = 2), and G and d are
       taken again after the drawing.
     - LVS of the core's analog configuration.

Third round
-----------

The channel as built was read again against the specification, this time
with the whole row of 1280 columns in view.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - At the row change all 1280 column lines rise together out of deep
       triode and kick the column-load bias line by about 120 mV. Through a
       1:1 master and 10 kohm the line recovers with a time constant of about
       3 us, so the dark column reads 0 with no signal crossing (ss_hot).
       With the bias line held, a bright rest of the row still moves the dark
       column by about 0.4 LSB.
     - high
     - Every line bench carries the rest of the row as one instance of each
       cell scaled by 1279 on every shared line, through the bias network
       that a chip would build: masters of 64 and 128 column devices with
       100 pF at each array edge, and the ramp driven from both edges at
       50 ohm. The ramp was the line that carried the streak.
     - ``conversion``, ``dark``, ``full_scale``, ``early_crossing``,
       ``power`` and the ``model`` bench's line run in the row. The ``row``
       bench runs two lines at every corner, with rows ``row_dark_code``,
       ``row_step_error``, ``row_flag_errors`` and ``held_state_row``, and
       goals ``row_change``, ``streak`` and ``row_black_level``.
   * - 16
     - The power bench simulated the synthesised netlist, so the clock tree
       that the flow adds and the routed wires were missing from the column
       power. Estimate +2 to 4 uW on 23.2 uW.
     - medium
     - The power bench simulates the flow's routed netlist on the kit's cell
       transistors, with each net's extracted capacitance from the flow's
       parasitics, and the clock tree's cells on a supply of their own. The
       flow, the logic bench and the power bench share the same gates.
     - ``power`` prints ``clock_tree_uw`` and ``wires_uw`` beside the
       column's parts (row ``column_power``).
   * - 17
     - The power row accepted a line that did not convert. A broken count
       bus or a lost crossing lowers the logic's activity and still passes.
     - low
     - Rows hold the code that the routed logic latched on the power line,
       against the step measured in the same run, and its flags.
     - ``power``, rows ``power_full_scale`` and ``power_flag_errors``.
   * - 18
     - The noise estimate divided by the first channel's net gain of 0.983,
       so every figure read about 1% low, and the full-scale interval's
       noise was printed but bounded by nothing.
     - low
     - The deck takes G from the ramp settings, the full-scale interval is
       12.06 us (code 1023), and FD sits at its full-scale level for that
       figure.
     - ``noise``, stretch row ``noise_full_scale`` with a goal of 0.8 LSB at
       125 C, which is not met (see the design notes, Noise).
   * - 19
     - Nothing above the held node was defined, so a chip route over some
       slices and not others spreads G by up to 0.6% with the strap pitch,
       and a clock or count wire above couples its edges into the held
       node.
     - medium
     - The core draws a TopMetal2 shield on vss over C_H, tied to vss within
       its own slice, and G and d were taken again from the extraction.
     - DRC, LVS and the row of ``signoff/core.toml``, and the ``model``
       bench's ``hold_coupling`` at tt.

Fourth round
------------

The plan's section on the column slice and its rails was read against the
built channel.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - Each gain stage draws about 1 uA while its output is low, so a dark
       row's other 1279 columns switch 1.26 mA off a shared return at their
       crossing, and a lit column reads 1.1 LSB apart with the rest of the
       row dark and at full scale (0.84 ohm return, ss_hot).
     - high
     - Every supply and return of the line benches reaches the columns
       through its line, and the gain stage returns on a line of its own
       (vssg), so no current that depends on the image flows in the loads'
       return.
     - ``row`` prints ``lit_streak_lsb``, held by row ``lit_streak``. The
       design notes (The row on its rails) give the runs before and after
       the change.
   * - 21
     - A gain stage on the logic's vddd sees the whole row counting in the
       reset window only, and its trip moves by about 0.8 LSB at the
       preamplifier input.
     - high
     - The gain stage's current source runs from the quiet 1.2 V line vddg,
       with the vbgain master on the same line. The rest of the row draws
       its logic current from vddd through a bench model that runs the rest's
       own logic in d_cosim.
     - ``row`` prints ``early_streak_lsb`` on a row whose rest crosses about
       15 LSB before the judged column, held by row ``early_streak``, and
       the static drop of each line, held by rows ``drop_vdda`` to
       ``drop_vssd``.
   * - 22
     - The routed clock tree hung eleven buffers on the free-running clock,
       about 28 uW a column at 100 MHz by OpenSTA.
     - high
     - The flow builds a tree on the code latch's gated clock alone, with no
       latency balancing, so the clk pin drives the two clock gates
       directly. The column power is taken on the routed netlist.
     - ``flow`` prints ``clk_net_cells``, held at 2 by row
       ``flow_clk_net_cells``. ``power`` runs the routed netlist.
   * - 23
     - The stock flow cannot build a 24 um tile, and its power grid takes the
       row's top metals.
     - medium
     - Not built yet. The logic is routed in the flow's default floorplan.
       The logic tile at the slice's pitch will build it.
     - Open, listed in ``signoff/pending``.
   * - 24
     - A conversion on the whole slice's extraction would run the logic on
       transistors at every corner, which does not fit CI.
     - medium
     - Not built yet, since the slice is not drawn. The slice's assembly,
       after the column load and the logic tile are drawn, will build it.
     - Open, listed in ``signoff/pending``.
