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
     - ``column_power`` at typical, with the gate netlist on transistors.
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
