* ramp settings, taken once from the design at the typical corner, from the model
* bench's core runs on the extracted core
* hold_coupling is C_H over C_H plus the held node's other capacitance. ramp_share is
* the part of the ramp that is not fed through the input pair into the held node while
* the ramp is above it. their ratio is the net gain g_net from the column to the decision.
* d_shift is the reset crossing's systematic delay in clocks.
.param v_az=0.8 hold_coupling=0.950 ramp_share=0.987 d_shift=15
.param g_net={hold_coupling/ramp_share}
.param lsb_step={g_net*0.5m}
.param v_top={v_az+31*lsb_step}
