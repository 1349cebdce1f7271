* power line, analog part: one full-scale column with its logic through d_cosim, in a row
* whose rest is at full scale as well. the bench's script includes the sign-off netlist
* and the logic pair ahead of this deck, and hands cmp's and the windows' waveforms to
* the logic part.
.include ../ramp_settings.sp
.include ../charges.sp
.include ../line_bench.sp
.include ../photodiode.sp
.include ../column_line.sp
.include ../rest_of_row.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param rest_electrons={full_electrons} rest_per_kelvin={full_per_kelvin} rest_per_volt={full_per_volt}

xline vdda vss vddg vssg vddd vssd rest_vdda rest_vss rest_vddg rest_vssg rest_vddd rest_vssd
+ vrd vbload vbtail vbgain sel rst_n tx s1 s2 rest_s1 rest_s2
+ clk logic_rst_n reset_window signal_window ramp line_bench

* the column's own supplies at mid-row, each through an ammeter. the masters' currents
* are shared by the 1280 columns of the row.
vpixel vdda pixel_a 0
vcore_a vdda core_a 0
vcore_g vddg core_g 0

xdiode pd 0 photodiode electrons={full_electrons} per_kelvin={full_per_kelvin} per_volt={full_per_volt}
xpixel pixel_a vrd rst_n tx sel pd fd pixel_out 0 pixel
xcolumn_line pixel_out col pixel_a vrd 0 column_line
xload col vbload vss column_load
xcore col ramp s1 s2 cmp vbtail vbgain core_a core_g vssg vss core
.ic v(fd)={vdd-0.6} v(xcore.top)={v_az} v(xcore.bottom)={vdd-1.7}

* cmp route and the synchroniser's first flip-flop, whose supply is the logic's and is
* counted in the logic part
xcmp_wire cmp vss cparasitic c=1.5f
xsync_load sync_q vssd cmp vddd vddd vssd sg13g2_dfrbpq_1

acmp [cmp] [d_cmp] cmp_bridge
.model cmp_bridge adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p)
aidle [0] [d_idle] idle_bridge
.model idle_bridge adc_bridge(in_low=0.5 in_high=0.5)

xlogic clk logic_rst_n reset_window signal_window d_cmp d_idle
+ full9 full8 full7 full6 full5 full4 full3 full2 full1 full0
+ valid_full overrange_full reset_miss_full
+ idle9 idle8 idle7 idle6 idle5 idle4 idle3 idle2 idle1 idle0
+ valid_idle overrange_idle reset_miss_idle
+ rest_cmp rest_counting rest_synchronising vddd 0 logic_pair

* each supply's power at its pad
.csparam pad_analog={vdd} pad_gain={vddd}

.control
save vpixel#branch vcore_a#branch vcore_g#branch v.xline.vbias_analog#branch v.xline.vbias_gain#branch
+ cmp reset_window signal_window col core_a core_g vdda vddd ramp xcore.top xcore.bottom xrest_core.top xrest_core.bottom
+ full9 full8 full7 full6 full5 full4 full3 full2 full1 full0 valid_full overrange_full reset_miss_full
tran 1n 17.36u 0 5n
set held_cores = ( xcore xrest_core )
set code_columns = ( full )
let code_time = 17.3u
.endc
.include ../line_checks.sp
.control
let line = 17.36u
let last = length(time) - 1

* charge from each supply over the line
let q_pixel = integ(i(vpixel))
let q_core_a = integ(i(vcore_a))
let q_core_g = integ(i(vcore_g))
let q_bias_a = integ(i(v.xline.vbias_analog))
let q_bias_g = integ(i(v.xline.vbias_gain))
let pixel_uw = q_pixel[last] / line * pad_analog * 1e6
let core_analog_uw = q_core_a[last] / line * pad_analog * 1e6
let gain_stage_uw = q_core_g[last] / line * pad_gain * 1e6
let bias_uw = (q_bias_a[last] * pad_analog + q_bias_g[last] * pad_gain) / line / 1280 * 1e6

* column step between the two decisions
meas tran t_reset when v(cmp)=$&half rise=1 td=1.5u
meas tran t_signal when v(cmp)=$&half rise=1 td=3.3u
meas tran col_reset find v(col) at=$&t_reset
meas tran col_signal find v(col) at=$&t_signal
let step = col_reset - col_signal

wrdata cmp_wave.txt v(cmp)
wrdata reset_window_wave.txt v(reset_window)
wrdata signal_window_wave.txt v(signal_window)
echo "power_analog held_state_mv=$&held_state_mv pixel_uw=$&pixel_uw core_analog_uw=$&core_analog_uw gain_stage_uw=$&gain_stage_uw bias_uw=$&bias_uw step=$&step t_reset=$&t_reset t_signal=$&t_signal cosim_code=$&code_full cosim_flags=$&flag_errors_full"
echo "power_analog done"
.endc
