* ramp settings, taken once from the design at the typical corner, from the model
* bench's core runs on the extracted core
* hold_coupling is C_H over C_H plus the held node's other capacitance. ramp_share is
* the part of the ramp that is not fed through the input pair into the held node while
* the ramp is above it. their ratio is the net gain g_net from the column to the decision.
.param v_az=0.8 hold_coupling=0.950 ramp_share=0.987
.param g_net={hold_coupling/ramp_share}

* analog gain g of 1, 2, 4 or 8: the ramp falls g_net x 0.5 mV / g every clock, so one
* LSB is 0.5 mV / g on the column. a bench sets gain with .param.
.param gain=1
.param lsb_step={g_net*0.5m/gain}
.param lsb={0.5m/gain}

* for each gain, from the model bench's core runs at tt at that slope:
* top_above    V_TOP above V_AZ, so that the reset ramp meets the held reset level of
*              every corner early enough for the decision to come before the transfer
* d_shift      clocks from the ramp passing V_TOP to its window's edge 0, the ramp's fall
*              to the held reset level and the comparator's delay at the ramp's slope,
*              less 31
* signal_lead  steps by which the signal ramp starts above V_TOP, so that it clears the
*              column still settling from the transfer. it passes V_TOP signal_lead
*              clocks later, and its window opens as much later, so the code is unchanged.
* pedestal     the global count's offset
* any other gain leaves d_shift negative, which puts the windows' sources out of order
* and stops the run
.param top_above={31*lsb_step}
.param d_shift={gain==1 ? 15 : gain==2 ? 17 : gain==4 ? 20 : gain==8 ? 26 : -1000}
.param signal_lead={gain==8 ? 12 : 0}
.param pedestal={gain==1 ? 2 : gain==2 ? 7 : gain==4 ? 14 : gain==8 ? 25 : 0}
.param v_top={v_az+top_above}
