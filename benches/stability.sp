* phase margin of the column core auto-zero loop, closed at the core's ports
.include ../cells/core.sp
.include core_bias.sp
.include ramp_settings.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* column level follows vdda, as the pixel's reset drain does
.param col_reset={vdd-1.8}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

xbias vbtail vbgain vdda vddd 0 core_bias

* s1 and s2 held closed through the switch driver impedance
vs1 s1_drive 0 {vdd}
rs1 s1_drive s1 1k
cs1 s1 0 50f
vs2 s2_drive 0 {vdd}
rs2 s2_drive s2 1k
cs2 s2 0 50f

* ramp idle at v_az through the ramp buffer resistance, with the ac drive
vramp ramp_drive 0 dc {v_az} ac 1
rramp ramp_drive ramp 500

* pixel follower at the reset level into the column line
vpixel pixel 0 {col_reset}
rpixel pixel col 40k
ccol col 0 1.5p

* the whole core as drawn. with s2 closed the preamplifier follows the ramp,
* so top over ramp is A/(1+A) and the loop gain is A = H/(1-H).
xcore col ramp s1 s2 cmp vbtail vbgain vdda vddd 0 0 core
xwire_cmp cmp 0 cparasitic c=3f
xload q qn 0 cmp vddd vddd 0 sg13g2_dfrbp_1

.control
save v(xcore.top) v(ramp) v(cmp)
op
let top_op = v(xcore.top)
let cmp_op = v(cmp)
echo "top_az_v = $&top_op"
echo "cmp_az_v = $&cmp_op"

ac dec 50 10 1g
let follow = v(xcore.top) / v(ramp)
let loop = follow / (1 - follow)
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac dc_gain_db find loop_db at=10
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_phase at=ugf
let bandwidth_level = dc_gain_db - 3
meas ac f3db when loop_db=$&bandwidth_level fall=1
let phase_margin_deg = 180 + phase_ugf
let ugf_mhz = ugf / 1e6
let loop_bw_khz = f3db / 1e3
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_loop_gain_db = $&dc_gain_db"
echo "loop_bw_khz = $&loop_bw_khz"
.endc
.end
