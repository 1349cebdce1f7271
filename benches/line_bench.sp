* references, line timing, the shared ramp and the row's rails of the line benches
.include line_timing.sp
.include pixel_bias.sp
.include core_bias.sp
.include row_rails.sp

* row wire alone, 3.8 mm of Metal1 over the array at about 0.13 fF/um, since the row's
* pixels stand in the deck. the judged columns hang on the rails at mid-row, the rest of
* the row on the rest_ nodes.
.subckt line_bench vdda vss vddg vssg vddd vssd rest_vdda rest_vss rest_vddg rest_vssg
+ rest_vddd rest_vssd vrd vbload vbtail vbgain sel rst_n tx s1 s2 rest_s1 rest_s2
+ clk logic_rst_n reset_window signal_window ramp row_start=0
xrails vdda vss vddg vssg vddd vssd rest_vdda rest_vss rest_vddg rest_vssg rest_vddd rest_vssd
+ edge_vdda edge_vss edge_vddg mean_vss row_rails

* masters at one array edge, each supply through an ammeter
vbias_analog edge_vdda bias_vdda 0
vbias_gain edge_vddg bias_vddg 0

* each load's gate is held against the master's ground and its source sits on the row's
* return, so the master's source follows that return where it sits at its mean drop,
* through a sense line and a buffer at the edge. a load's drive then errs by a third of
* the mid-row drop at mid-row, and by two thirds the other way at the edges.
esense master_vss edge_vss mean_vss edge_vss 1
xpixel_bias bias_vdda vbload vrd master_vss pixel_bias
xcore_bias vbtail vbgain bias_vdda bias_vddg edge_vss core_bias

* drivers at the edges, from the pads
xrow sel rst_n tx 0 row_lines row_start={row_start} wire_c=0.5p
xswitches s1 s2 0 column_switches
xrest_switches rest_s1 rest_s2 0 column_switches columns=1279
xlogic clk logic_rst_n reset_window signal_window 0 logic_controls
xramp ramp 0 ramp_generator v_az={v_az} v_top={v_top} lsb_step={lsb_step} signal_head={signal_head}
.ends line_bench
