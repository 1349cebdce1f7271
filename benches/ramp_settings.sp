* ramp settings, what the ramp generator must deliver. the net gain is taken once at
* the typical corner from the model bench's core runs on the extracted core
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

* for each gain:
* top_above    V_TOP above V_AZ, 31 steps at every gain, so that the reset crossing sits
*              near the middle of the 64 clocks that the counter holds
* d_shift      clocks from the ramp passing V_TOP to its window's edge 0. at unity gain it
*              is the ramp's fall to the held reset level and the comparator's delay at the
*              ramp's slope, less 31, from the model bench's core runs at tt. at higher gain
*              the column still settling from the pixel's reset leaves the held reset level
*              up to 1.2 mV above V_AZ (ss_hot), which the core runs on an ideal column do
*              not see and which is 19 steps at 8x, so d_shift centres the reset crossings
*              of the conversion bench over the four corners and, at 8x, of the dark
*              bench's mismatch samples instead
* signal_head  steps by which the signal ramp starts above V_TOP, so that at 8x it clears
*              the column still settling from the transfer, the most that keeps the dark
*              code within P + 1.5 LSB at ss_cold. it passes V_TOP signal_head clocks
*              later, and its window opens as much later, so the code is unchanged
* pedestal     the global count's offset: the smallest whole number that keeps the dark
*              code three times the noise estimate at 125 C above zero at every corner,
*              from the conversion bench's black level and the noise bench
* any other gain leaves d_shift negative, which puts the windows' sources out of order
* and stops the run
.param top_above={31*lsb_step}
.param d_shift={gain==1 ? 15 : gain==2 ? 17 : gain==4 ? 20 : gain==8 ? 23 : -1000}
.param signal_head={gain==8 ? 16 : 0}
.param pedestal={gain==1 ? 2 : gain==2 ? 6 : gain==4 ? 14 : gain==8 ? 22 : 0}
.param v_top={v_az+top_above}
