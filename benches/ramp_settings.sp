* ramp settings, taken once from the design at the typical corner
* g_couple is C_H over C_H plus the top node's other capacitance.
* d_shift is the reset crossing's systematic delay in clocks at typical.
.param v_az=0.8 g_couple=0.983 d_shift=15
.param lsb_step={g_couple*0.5m}
.param v_top={v_az+(32-d_shift)*lsb_step}
