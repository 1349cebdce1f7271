conversion: one line of a dark and a 100 mV step column, logic through d_cosim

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

* the rest of the row is dark
.param rest_electrons=0 rest_per_kelvin=0 rest_per_volt=0

xline vdda vss vddg vssg vddd vssd rest_vdda rest_vss rest_vddg rest_vssg rest_vddd rest_vssd
+ vrd vbload vbtail vbgain sel rst_n tx s1 s2 rest_s1 rest_s2
+ clk logic_rst_n reset_window signal_window ramp line_bench

xdark vdda vss vddg vssg vddd vssd vrd vbload vbtail vbgain sel rst_n tx s1 s2 ramp
+ fd_dark top_dark col_dark cmp_dark d_cmp_dark lit_column electrons=0
xstep vdda vss vddg vssg vddd vssd vrd vbload vbtail vbgain sel rst_n tx s1 s2 ramp
+ fd_step top_step col_step cmp_step d_cmp_step lit_column electrons={step_electrons}
+ per_kelvin={step_per_kelvin} per_volt={step_per_volt}

* the ramp's shift setting, for the figures
vdshift dshift 0 {d_shift}
.csparam code_pedestal={pedestal} signal_pass={3.35u+signal_head*10n} column_lsb={lsb}

xlogic clk logic_rst_n reset_window signal_window d_cmp_dark d_cmp_step
+ dark9 dark8 dark7 dark6 dark5 dark4 dark3 dark2 dark1 dark0
+ valid_dark overrange_dark reset_miss_dark
+ step9 step8 step7 step6 step5 step4 step3 step2 step1 step0
+ valid_step overrange_step reset_miss_step
+ rest_cmp rest_counting rest_synchronising vddd 0 logic_pair

.control
save dshift cmp_dark cmp_step col_dark col_step fd_dark fd_step vdda vddd ramp
+ xdark.xchannel.xcore.top xdark.xchannel.xcore.bottom xstep.xchannel.xcore.top xstep.xchannel.xcore.bottom
+ xrest_core.top xrest_core.bottom
+ dark9 dark8 dark7 dark6 dark5 dark4 dark3 dark2 dark1 dark0 valid_dark overrange_dark reset_miss_dark
+ step9 step8 step7 step6 step5 step4 step3 step2 step1 step0 valid_step overrange_step reset_miss_step
tran 1n 14.45u 0 5n
set held_cores = ( xdark.xchannel.xcore xstep.xchannel.xcore xrest_core )
set code_columns = ( dark step )
let code_time = 14.4u
.endc
.include line_checks.sp
.control
let supply = v(vdda)[0]
let pedestal = code_pedestal

* crossings on cmp, as the logic sees them
meas tran t_reset_dark when v(cmp_dark)=$&half rise=1 td=1.5u
meas tran t_signal_dark when v(cmp_dark)=$&half rise=1 td=3.3u
meas tran t_reset_step when v(cmp_step)=$&half rise=1 td=1.5u
meas tran t_signal_step when v(cmp_step)=$&half rise=1 td=3.3u

* column step between the two decisions
meas tran col_reset_step find v(col_step) at=$&t_reset_step
meas tran col_signal_step find v(col_step) at=$&t_signal_step
let step = col_reset_step - col_signal_step
let step_mv = step * 1000
let step_error_pct = 100 * ((code_step - pedestal) * column_lsb - step) / step

* unquantised codes from the crossing times
let exact_dark = pedestal + ((t_signal_dark - signal_pass) - (t_reset_dark - 1.5u)) / 10n
let exact_step = pedestal + ((t_signal_step - signal_pass) - (t_reset_step - 1.5u)) / 10n
let dark_above_pedestal = exact_dark - pedestal

* reset crossing on cmp in clocks from the window's opening. the logic sees it two edges
* later, so 30 is the centre of the 64-clock window.
let reset_count = (t_reset_dark - 1.5u) / 10n - v(dshift)[0]

* edge 0 comes half a clock after the window opens, and a crossing is held from edge 1
* to edge 60, since the counter loads 1 on edge 0 and saturates at 63 two edges later
let reset_margin = min(reset_count - 0.5, 60.5 - reset_count)

* FD peak during the transfer
meas tran fd_peak_dark max v(fd_dark) from=2.2u to=2.9u
meas tran fd_peak_step max v(fd_step) from=2.2u to=2.9u
let fd_peak_margin_v = supply - max(fd_peak_dark, fd_peak_step)

* dark FD drift between the crossings, through the follower's gain
meas tran fd_dark_at_reset find v(fd_dark) at=$&t_reset_dark
meas tran fd_dark_at_signal find v(fd_dark) at=$&t_signal_dark
meas tran col_dark_at_reset find v(col_dark) at=$&t_reset_dark
meas tran col_dark_at_signal find v(col_dark) at=$&t_signal_dark
meas tran fd_step_at_reset find v(fd_step) at=$&t_reset_step
meas tran fd_step_at_signal find v(fd_step) at=$&t_signal_step
let follower_gain = step / (fd_step_at_reset - fd_step_at_signal)
let droop_lsb = abs(fd_dark_at_signal - fd_dark_at_reset) * follower_gain / column_lsb
let dark_col_shift_lsb = (col_dark_at_reset - col_dark_at_signal) / column_lsb

* settling of the step column at the earliest crossing: its move over the next 0.3 us,
* less the dark column's, which carries the same droop
meas tran col_step_early find v(col_step) at=3.65u
meas tran col_step_later find v(col_step) at=3.95u
meas tran col_dark_early find v(col_dark) at=3.65u
meas tran col_dark_later find v(col_dark) at=3.95u
let settle_lsb = abs((col_step_early - col_step_later) - (col_dark_early - col_dark_later)) / column_lsb

echo "held_state_mv = $&held_state_mv"
echo "dark_code = $&code_dark"
echo "step_code = $&code_step"
echo "flag_errors_dark = $&flag_errors_dark"
echo "flag_errors_step = $&flag_errors_step"
let flag_errors = flag_errors_dark + flag_errors_step
echo "flag_errors = $&flag_errors"
echo "step_mv = $&step_mv"
echo "step_error_pct = $&step_error_pct"
echo "dark_exact_lsb = $&exact_dark"
echo "step_exact_lsb = $&exact_step"
echo "dark_above_pedestal_lsb = $&dark_above_pedestal"
echo "reset_count = $&reset_count"
echo "reset_margin_clocks = $&reset_margin"
echo "fd_peak_margin_v = $&fd_peak_margin_v"
echo "droop_lsb = $&droop_lsb"
echo "dark_col_shift_lsb = $&dark_col_shift_lsb"
echo "settle_lsb = $&settle_lsb"
.endc
.end
