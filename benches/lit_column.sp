* one column from the photodiode to cmp: pixel, column line and channel
.include photodiode.sp
.include column_line.sp
.include ../cells/pixel.sp
.include ../cells/channel.sp

.subckt lit_column vdda vddd vrd vbload vbtail vbgain sel rst_n tx s1 s2 ramp
+ fd col cmp d_cmp vss electrons=0 per_kelvin=0 per_volt=0
xdiode pd vss photodiode electrons={electrons} per_kelvin={per_kelvin} per_volt={per_volt}
xpixel vdda vrd rst_n tx sel pd fd pixel_out vss pixel
xline pixel_out col vdda vrd vss column_line
xchannel col vbload ramp s1 s2 vbtail vbgain cmp vdda vddd vss channel

* cmp into the logic's digital domain. the threshold band is closed at mid-supply,
* with 100 ps for the flip-flop's input stage.
acmp [cmp] [d_cmp] cmp_bridge
.model cmp_bridge adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p)

* state that the last line left: FD at its reset level, C_H charged near the column's
* reset level. S1 and S2 are open at the line start, so without these the operating
* point fails, the transient one takes over, and floating nodes drift for microseconds.
.ic v(fd)={vdd-0.6} v(xchannel.xcore.top)={v_az} v(xchannel.xcore.bottom)={vdd-1.7}
.ends lit_column
