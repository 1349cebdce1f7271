* references, line timing and the shared ramp of the line benches
.include line_timing.sp
.include pixel_bias.sp
.include core_bias.sp

.subckt line_bench vdda vddd vrd vbload vbtail vbgain sel rst_n tx s1 s2
+ clk logic_rst_n reset_window signal_window ramp vss
xpixel_bias vdda vbload vrd vss pixel_bias
xcore_bias vbtail vbgain vdda vddd vss core_bias
xrow sel rst_n tx s1 s2 vss row_controls
xlogic clk logic_rst_n reset_window signal_window vss logic_controls
xramp ramp vss ramp_generator v_az={v_az} v_top={v_top} lsb_step={lsb_step}
.ends line_bench
