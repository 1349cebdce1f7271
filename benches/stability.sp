* phase margin of the column core auto-zero loop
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

* ramp idle at v_az through the ramp buffer resistance
vramp ramp_drive 0 {v_az}
rramp ramp_drive ramp 500

* pixel follower at the reset level into the column line
vpixel pixel 0 {col_reset}
rpixel pixel col 40k
ccol col 0 1.5p

* core loop opened by a series source between top and the preamplifier input.
* the input gate is a few fF against the 250 fF on top, so the injection error is small.
xcds col top out s1 s2 vdda 0 cds
vbreak inn top dc 0 ac 1
xpreamp ramp inn out vbtail vdda 0 preamp
xgain out cmp vbgain vddd 0 gain_stage
xwire_cmp cmp 0 cparasitic c=3f
xload q qn 0 cmp vddd vddd 0 sg13g2_dfrbp_1

* open-loop copy with s2 open, as during conversion. the inductor closes the loop
* for the operating point only and the capacitor holds inn at ac ground.
vopen open_in 0 {v_az} ac 1
ropen open_in open_inp 500
xpreamp_open open_inp open_inn open_out vbtail vdda 0 preamp
lopen open_out open_inn 1g
copen open_inn 0 1
xs2_open open_out 0 open_inn 0 sg13_hv_nmos w=0.45u l=0.6u
xgain_open open_out open_cmp vbgain vddd 0 gain_stage
xwire_open open_cmp 0 cparasitic c=3f
xload_open open_q open_qn 0 open_cmp vddd vddd 0 sg13g2_dfrbp_1

* separate gain stage for its trip point
vtrip trip_in 0 {v_az}
xtrip trip_in trip_out vbgain vddd 0 gain_stage
xload_trip trip_q trip_qn 0 trip_out vddd vddd 0 sg13g2_dfrbp_1

.control
noise v(open_out) vopen dec 20 1k 1g
setplot noise1
* points 40 and 60 of the 20-per-decade sweep from 1 kHz are 100 kHz and 1 MHz
let input_100k_nv = inoise_spectrum[40] * 1e9
let input_1meg_nv = inoise_spectrum[60] * 1e9
echo "input_noise_100k_nv = $&input_100k_nv"
echo "input_noise_1meg_nv = $&input_1meg_nv"
setplot noise2
set output_noise = "$&onoise_total"

save v(top) v(inn) v(out) v(ramp) v(trip_out) v(open_out) v(open_inp) v(open_cmp)
op

ac dec 50 10 1g
let loop = -v(top) / v(inn)
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac dc_gain_db find loop_db at=10
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_phase at=ugf
let bandwidth_level = dc_gain_db - 3
meas ac f3db when loop_db=$&bandwidth_level fall=1
let phase_margin_deg = 180 + phase_ugf
let ugf_mhz = ugf / 1e6
let preamp_bw_khz = f3db / 1e3
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_loop_gain_db = $&dc_gain_db"
echo "preamp_bw_khz = $&preamp_bw_khz"

let open_gain = v(open_out) / v(open_inp)
let open_db = db(open_gain)
meas ac open_dc_db find open_db at=10
let open_level = open_dc_db - 3
meas ac open_f3db when open_db=$&open_level fall=1
meas ac open_ugf when open_db=0 fall=1
let preamp_open_bw_khz = open_f3db / 1e3
let preamp_open_gbw_mhz = open_ugf / 1e6
echo "preamp_gain_db = $&open_dc_db"
echo "preamp_open_bw_khz = $&preamp_open_bw_khz"
echo "preamp_open_gbw_mhz = $&preamp_open_gbw_mhz"

* output noise over the open-loop bandwidth, referred to the input by the dc gain
let input_rms_uv = $output_noise / (10 ^ (open_dc_db / 20)) * 1e6
echo "preamp_input_noise_uv = $&input_rms_uv"

dc vtrip 0.4 1.3 1m
let half_vddd = vecmax(v(trip_out)) / 2
meas dc trip_v when v(trip_out)=$&half_vddd fall=1
echo "gain_stage_trip_v = $&trip_v"
.endc
.end
