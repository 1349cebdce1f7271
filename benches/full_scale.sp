full_scale: one line of a column about 480 mV below its reset level, logic through d_cosim

.include ramp_settings.sp
.include charges.sp
.include line_bench.sp
.include ../cells/pixel.sp
.include ../cells/column_load.sp
.include ../cells/core.sp
.include ../cells/channel.sp
.include lit_column.sp
.include rest_of_row.sp
.include logic_pair.sp

* the rest of the row is at full scale as well, a flat bright field
.param rest_electrons={full_electrons} rest_per_kelvin={full_per_kelvin} rest_per_volt={full_per_volt}

xline vdda vss vddg vssg vddd vssd rest_vdda rest_vss rest_vddg rest_vssg rest_vddd rest_vssd
+ vrd vbload vbtail vbgain sel rst_n tx s1 s2 rest_s1 rest_s2
+ clk logic_rst_n reset_window signal_window ramp line_bench

xfull vdda vss vddg vssg vddd vssd vrd vbload vbtail vbgain sel rst_n tx s1 s2 ramp
+ fd line_top col cmp d_cmp lit_column electrons={full_electrons}
+ per_kelvin={full_per_kelvin} per_volt={full_per_volt}

.csparam code_pedestal={pedestal} signal_pass={3.35u+signal_head*10n} column_lsb={lsb}
* the codes are read 12 ns after the gain's signal window closes, once an unlatched column
* has taken full scale, and the run ends before the global count returns to 0. at 4x and
* ss_cold, d_cosim stopped on that return with a time reversal.
.csparam code_read={3.35u+(signal_head+d_shift+1100)*10n+12n}

* the image's second column sees no crossing
aidle [0] [d_idle] idle_bridge
.model idle_bridge adc_bridge(in_low=0.5 in_high=0.5)

xlogic clk logic_rst_n reset_window signal_window d_cmp d_idle
+ full9 full8 full7 full6 full5 full4 full3 full2 full1 full0
+ valid_full overrange_full reset_miss_full
+ idle9 idle8 idle7 idle6 idle5 idle4 idle3 idle2 idle1 idle0
+ valid_idle overrange_idle reset_miss_idle
+ rest_cmp rest_counting rest_synchronising vddd 0 logic_pair

.control
save cmp col ramp vdda vddd xfull.xchannel.xcore.top xfull.xchannel.xcore.bottom
+ xrest_core.top xrest_core.bottom
+ full9 full8 full7 full6 full5 full4 full3 full2 full1 full0 valid_full overrange_full reset_miss_full
let stop = code_read + 1n
tran 1n $&stop 0 5n
set held_cores = ( xfull.xchannel.xcore xrest_core )
set code_columns = ( full )
let code_time = code_read
.endc
.include line_checks.sp
.control
let pedestal = code_pedestal
let code = code_full
let flags = flag_errors_full

* decisions on cmp, and where the ramp met the held node
meas tran t_reset when v(cmp)=$&half rise=1 td=1.5u
meas tran t_signal when v(cmp)=$&half rise=1 td=3.3u
meas tran t_meet_reset when v(ramp)=v(xfull.xchannel.xcore.top) fall=1 td=1.5u
meas tran t_meet_signal when v(ramp)=v(xfull.xchannel.xcore.top) fall=1 td=3.35u

* column step between the two decisions
meas tran col_reset find v(col) at=$&t_reset
meas tran col_signal find v(col) at=$&t_signal
let step = col_reset - col_signal
let step_mv = step * 1e3
let full_scale_error_pct = 100 * ((code - pedestal) * column_lsb - step) / step
let exact = pedestal + ((t_signal - signal_pass) - (t_reset - 1.5u)) / 10n

* common mode of the preamplifier inputs where the ramp meets the held node, and the
* comparator's delay there against the reset crossing's
meas tran cm_reset find v(ramp) at=$&t_meet_reset
meas tran cm_signal find v(ramp) at=$&t_meet_signal
let delay_reset_ns = (t_reset - t_meet_reset) * 1e9
let delay_signal_ns = (t_signal - t_meet_signal) * 1e9
let delay_shift_lsb = (delay_signal_ns - delay_reset_ns) / 10

echo "held_state_mv = $&held_state_mv"
echo "full_scale_code = $&code"
echo "full_scale_exact_lsb = $&exact"
echo "flag_errors = $&flags"
echo "step_mv = $&step_mv"
echo "full_scale_error_pct = $&full_scale_error_pct"
echo "input_cm_reset_v = $&cm_reset"
echo "input_cm_signal_v = $&cm_signal"
echo "delay_reset_ns = $&delay_reset_ns"
echo "delay_signal_ns = $&delay_signal_ns"
echo "delay_shift_lsb = $&delay_shift_lsb"
.endc
.end
