* one column from the photodiode to cmp: pixel, column line and channel. the deck includes
* the cells, so that a bench script can take them from the sign-off netlist instead.
.include photodiode.sp
.include column_line.sp

.subckt lit_column vdda vss vddg vssg vddd vssd vrd vbload vbtail vbgain sel rst_n tx
+ s1 s2 ramp fd line_top col cmp d_cmp electrons=0 per_kelvin=0 per_volt=0
* the pixel and its column line lie in the array, whose ground is the pads' own and
* carries no column current
xdiode pd 0 photodiode electrons={electrons} per_kelvin={per_kelvin} per_volt={per_volt}

* the selected pixel at the line's far end (line_top), where a bench may hang the
* pixel of another row
xpixel vdda vrd rst_n tx sel pd fd line_top 0 pixel
xline line_top col vdda vrd 0 column_line
xchannel col vbload ramp s1 s2 vbtail vbgain cmp vdda vss vddg vssg vddd vssd channel

* cmp into the logic's digital domain. the threshold band is closed at mid-supply,
* with 100 ps for the flip-flop's input stage.
acmp [cmp] [d_cmp] cmp_bridge
.model cmp_bridge adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p)

* state that the last line left: FD at its reset level, C_H charged near the column's
* reset level. S1 and S2 are open at the line start, so without these the operating
* point fails, the transient one takes over, and floating nodes drift for microseconds.
.ic v(fd)={vdd-0.6} v(xchannel.xcore.top)={v_az} v(xchannel.xcore.bottom)={vdd-1.7}
.ends lit_column
