* references, line timing and the shared ramp of the line benches
.include line_timing.sp
.include pixel_bias.sp
.include core_bias.sp

* row wire alone, 3.8 mm of Metal1 over the array at about 0.13 fF/um, since the row's
* pixels stand in the deck
.subckt line_bench vdda vddd vrd vbload vbtail vbgain sel rst_n tx s1 s2 rest_s1 rest_s2
+ clk logic_rst_n reset_window signal_window ramp vss row_start=0
xpixel_bias vdda vbload vrd vss pixel_bias
xcore_bias vbtail vbgain vdda vddd vss core_bias
xrow sel rst_n tx vss row_lines row_start={row_start} wire_c=0.5p
xswitches s1 s2 vss column_switches
xrest_switches rest_s1 rest_s2 vss column_switches columns=1279
xlogic clk logic_rst_n reset_window signal_window vss logic_controls
xramp ramp vss ramp_generator v_az={v_az} v_top={v_top} lsb_step={lsb_step} signal_head={signal_head}
.ends line_bench
