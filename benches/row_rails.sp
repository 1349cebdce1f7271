* supply and return lines along the row

* sheet resistance at the kit's high-resistance corner, over the row's 3.84 mm.
* widths in um: vdda and vss on TopMetal2, the gain stages' and the logic's lines on
* TopMetal1
.param rail_length=3840 top_metal2_sheet=15m top_metal1_sheet=21m
.param analog_width=16 gain_width=8 logic_width=12
.param analog_line_r={top_metal2_sheet*rail_length/analog_width}
.param gain_line_r={top_metal1_sheet*rail_length/gain_width}
.param logic_line_r={top_metal1_sheet*rail_length/logic_width}

* pads, bond wires and package at each array edge, and the decoupling between each
* supply and its return there
.param rail_pad_r=0.2 rail_edge_c=500p

* one line, fed at both edges. the rest of the row's current spreads evenly along it,
* which drops I R / 8 at mid-row, as it would lumped at the two quarter points. the
* quarter on each side of mid-row then carries only the judged columns' current. mean
* sits at the line's mean drop, I R / 12, as the line does 0.21 of its length from an edge.
.subckt rail_line pad near far rest column mean line_r=1
rpad_near pad near {rail_pad_r}
rpad_far pad far {rail_pad_r}
rnear near mean {line_r/6}
rnear_rest mean rest {line_r/12}
rfar far rest {line_r/4}
rmid rest column {line_r/8}
.ends rail_line

* every supply and its return. the pads of the returns are the bench's ground, as the
* analog and digital grounds join only at the chip's pads.
.subckt row_rails vdda vss vddg vssg vddd vssd rest_vdda rest_vss rest_vddg rest_vssg
+ rest_vddd rest_vssd edge_vdda edge_vss edge_vddg mean_vss
vpad_vdda pad_vdda 0 {vdd}
vpad_vddg pad_vddg 0 {vddd}
vpad_vddd pad_vddd 0 {vddd}
xvdda pad_vdda edge_vdda far_vdda rest_vdda vdda mean_vdda rail_line line_r={analog_line_r}
xvss 0 edge_vss far_vss rest_vss vss mean_vss rail_line line_r={analog_line_r}
xvddg pad_vddg edge_vddg far_vddg rest_vddg vddg mean_vddg rail_line line_r={gain_line_r}
xvssg 0 edge_vssg far_vssg rest_vssg vssg mean_vssg rail_line line_r={gain_line_r}
xvddd pad_vddd edge_vddd far_vddd rest_vddd vddd mean_vddd rail_line line_r={logic_line_r}
xvssd 0 edge_vssd far_vssd rest_vssd vssd mean_vssd rail_line line_r={logic_line_r}

cedge_analog edge_vdda edge_vss {rail_edge_c}
cfar_analog far_vdda far_vss {rail_edge_c}
cedge_gain edge_vddg edge_vssg {rail_edge_c}
cfar_gain far_vddg far_vssg {rail_edge_c}
cedge_logic edge_vddd edge_vssd {rail_edge_c}
cfar_logic far_vddd far_vssd {rail_edge_c}
.ends row_rails
