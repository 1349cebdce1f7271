* the other 1279 columns of the row, all with one image, as one instance of each cell
* scaled by m. they load every line that the row shares (row lines, vbload, vbtail,
* vbgain, ramp, vrd, the supplies and returns) as the whole row does, and switch through
* buffers of their own. the pixels and column lines sit on the array's ground. ngspice
* passes m through one level of subcircuit only, so the leaf cells stand here at the top
* of the deck, and the deck sets rest_electrons, rest_per_kelvin and rest_per_volt. the
* cells' own wire loads are plain capacitors, which m scales, and the kit's devices take m.
xrest_diode rest_pd 0 photodiode electrons={rest_electrons} per_kelvin={rest_per_kelvin}
+ per_volt={rest_per_volt} columns=1279
xrest_pixel rest_vdda vrd rst_n tx sel rest_pd rest_fd rest_pixel_out 0 pixel m=1279
xrest_line rest_pixel_out rest_col rest_vdda vrd 0 column_line m=1279
xrest_load rest_col vbload rest_vss column_load m=1279
xrest_core rest_col ramp rest_s1 rest_s2 rest_cmp vbtail vbgain rest_vdda rest_vddg rest_vssg
+ rest_vss core m=1279

* C_H is the kit's cap_cmim inside the core, which m does not reach, so the other 1278
* holding capacitors of the rest, 10u x 16.5u as in cds, stand on its labelled plates
crest_hold xrest_core.top xrest_core.bottom cmim_core l=16.5 w=10 scale=1 m=1278

* cmp wire as in the channel, and the synchroniser's D pin at its Liberty capacitance in
* place of its 25 transistors
xrest_cmp_wire rest_cmp rest_vss cparasitic c={1279*1.5f}
crest_sync_pin rest_cmp rest_vssd {1279*1.42f}

* supply current of the rest's logic, each clock's charge spread over its cycle, since
* the tiles' own capacitance carries the edges. the logic pair's image runs one column
* of the rest and gives its clock gate enables. the count bus and clock pins return
* their charge within each cycle, so they leave no current on the lines here.
* charges a clock from vddd, fitted over the 833 cycles that the power bench's logic
* part simulated on the routed netlist at tt (sign-off run of 2026-12-23): 25.7 fC idle,
* 314 fC more while the counter's sg13g2_lgcp_1 gate clocks its six sg13g2_dfrbpq_1, and
* 64.5 fC more while the synchroniser's gate clocks its two
.param rest_idle_charge=25.7f rest_count_charge=314f rest_sync_charge=64.5f
brest_logic rest_vddd rest_vssd i={1279*rest_idle_charge/10n}
+ + {1279*rest_count_charge/10n}*v(rest_counting) + {1279*rest_sync_charge/10n}*v(rest_synchronising)

* state that a dark previous row left, as for the judged columns
.ic v(rest_fd)={vdd-0.6} v(xrest_core.top)={v_az} v(xrest_core.bottom)={vdd-1.7}
