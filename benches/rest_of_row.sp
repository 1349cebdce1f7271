* the other 1279 columns of the row, all with one image, as one instance of each cell
* scaled by m. they load every line that the row shares (row lines, vbload, vbtail,
* vbgain, ramp, vrd) as the whole row does, and switch through buffers of their own.
* ngspice passes m through one level of subcircuit only, so the leaf cells stand here at
* the top of the deck, and the deck sets rest_electrons, rest_per_kelvin and rest_per_volt.
* their logic is left out, since the clock and count lines are ideal bench sources. the
* cells' own wire loads are plain capacitors, which m scales, and the kit's devices take m.
xrest_diode rest_pd 0 photodiode electrons={rest_electrons} per_kelvin={rest_per_kelvin}
+ per_volt={rest_per_volt} columns=1279
xrest_pixel vdda vrd rst_n tx sel rest_pd rest_fd rest_pixel_out 0 pixel m=1279
xrest_line rest_pixel_out rest_col vdda vrd 0 column_line m=1279
xrest_load rest_col vbload 0 column_load m=1279
xrest_core rest_col ramp rest_s1 rest_s2 rest_cmp vbtail vbgain vdda vddd 0 core m=1279

* C_H is the kit's cap_cmim inside the core, which m does not reach, so the other 1278
* holding capacitors of the rest, 10u x 16.5u as in cds, stand on its labelled plates
crest_hold xrest_core.top xrest_core.bottom cmim_core l=16.5 w=10 scale=1 m=1278

* cmp wire as in the channel, and the synchroniser's D pin at its Liberty capacitance in
* place of its 25 transistors
xrest_cmp_wire rest_cmp 0 cparasitic c={1279*1.5f}
crest_sync_pin rest_cmp 0 {1279*1.42f}

* state that a dark previous row left, as for the judged columns
.ic v(rest_fd)={vdd-0.6} v(xrest_core.top)={v_az} v(xrest_core.bottom)={vdd-1.7}
