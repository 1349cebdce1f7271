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

Pixel
-----

FD peak margin at ff_hot
   The first pixel left only 0.196 V between the FD peak and vdda during the
   transfer at ff_hot, from transfer-gate feedthrough and the follower's
   bootstrap. Reset and transfer devices at the 0.3 um minimum width and
   0.8 fF of FD wire bring it to 0.342 V (``readout``, ff_hot).

Column line capacitance
   The first column line came to 1.04 pF against the planned 1.5 pF. The wire
   load is now 0.36 fF/um, since the line runs at minimum space beside its
   neighbours and under the row lines.

FD droop at 125 C
   The reset device's p+ drain sits in the n-well on vdda and leaks 0.5 to
   0.6 pA into FD at 125 C. Between the crossings of a dark line this moves
   the column by 0.72 LSB at ss_hot and 0.89 LSB at ff_hot (``conversion``),
   against the 0.5 LSB budget of the design review. The device is already at
   minimum width. The dark code reads 0 there, inside its limit, and the step
   error is not affected, since the step is measured at the crossings. The
   goal stays open.

Benches
-------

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

Power bench start
   The first power run skipped the operating point (``uic``) because the gate
   netlist seemed unlikely to converge. The column load's bias line then
   charged its 10 pF from zero for 4 us, the column never reached its reset
   level in time, and the line latched 1023 at a column power that was too
   low. With the held state set as in the other line benches, the operating
   point converges with the gate netlist, and the run starts from it.

Column logic
------------

Asynchronous resets at time zero
   A reset that is already low at time zero makes no edge, so state stayed
   unknown. The testbenches drive rst_n from X to 0 at 1 ns, and the d_cosim
   wrapper holds rst_n high for the first picosecond.

One Icarus image a run
   Two ivlng instances in one ngspice run fail ("This VVP simulation has
   already run"), and a d_cosim port wider than 32 bits hangs. One image holds
   the global counter and two columns, with ports of 13, 13 and 10 bits.

Unknown clock
   In Verilog, 0 to X and X to 1 are both rising edges. The bridges into the
   logic therefore have no band between their thresholds.
