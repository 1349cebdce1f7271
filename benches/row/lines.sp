* row bench: the previous row, then the judged row with a dark and a 100 mV column, each
* in a row of 1280 columns. the bench's script includes the sign-off netlist, the
* channel, the logic pair and the case's images ahead of this deck.
.include ../ramp_settings.sp
.include ../charges.sp
.include ../line_bench.sp
.include ../lit_column.sp
.include ../rest_of_row.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* the judged row is selected one line after the previous one
.param line=17.36u

xline vdda vss vddg vssg vddd vssd rest_vdda rest_vss rest_vddg rest_vssg rest_vddd rest_vssd
+ vrd vbload vbtail vbgain sel rst_n tx s1 s2 rest_s1 rest_s2
+ clk logic_rst_n reset_window signal_window ramp line_bench row_start={line}
xprevious_lines sel_previous rst_previous tx_previous 0 row_lines wire_c=0.5p

* the ramp's shift setting, for the figures
vdshift dshift 0 {d_shift}

* judged columns, each with the pixel of the previous row on its line
xdark vdda vss vddg vssg vddd vssd vrd vbload vbtail vbgain sel rst_n tx s1 s2 ramp
+ fd_dark top_dark col_dark cmp_dark d_cmp_dark lit_column electrons=0
xstep vdda vss vddg vssg vddd vssd vrd vbload vbtail vbgain sel rst_n tx s1 s2 ramp
+ fd_step top_step col_step cmp_step d_cmp_step lit_column electrons={step_electrons}
+ per_kelvin={step_per_kelvin} per_volt={step_per_volt}
xdark_previous_diode dark_previous_pd 0 photodiode electrons={previous_electrons}
+ per_kelvin={previous_per_kelvin} per_volt={previous_per_volt}
xdark_previous vdda vrd rst_previous tx_previous sel_previous dark_previous_pd
+ dark_previous_fd top_dark 0 pixel
xstep_previous_diode step_previous_pd 0 photodiode electrons={previous_electrons}
+ per_kelvin={previous_per_kelvin} per_volt={previous_per_volt}
xstep_previous vdda vrd rst_previous tx_previous sel_previous step_previous_pd
+ step_previous_fd top_step 0 pixel

* the previous row's pixels of the rest of the row
xrest_previous_diode rest_previous_pd 0 photodiode electrons={previous_electrons}
+ per_kelvin={previous_per_kelvin} per_volt={previous_per_volt} columns=1279
xrest_previous rest_vdda vrd rst_previous tx_previous sel_previous rest_previous_pd
+ rest_previous_fd rest_pixel_out 0 pixel m=1279
.ic v(dark_previous_fd)={vdd-0.6} v(step_previous_fd)={vdd-0.6} v(rest_previous_fd)={vdd-0.6}

xlogic clk logic_rst_n reset_window signal_window d_cmp_dark d_cmp_step
+ dark9 dark8 dark7 dark6 dark5 dark4 dark3 dark2 dark1 dark0
+ valid_dark overrange_dark reset_miss_dark
+ step9 step8 step7 step6 step5 step4 step3 step2 step1 step0
+ valid_step overrange_step reset_miss_step
+ rest_cmp rest_counting rest_synchronising vddd 0 logic_pair

.control
save dshift cmp_dark cmp_step rest_cmp col_dark col_step vdda vss vddg vssg vddd vssd ramp vbload vbtail vbgain
+ xdark.xchannel.xcore.top xdark.xchannel.xcore.bottom xstep.xchannel.xcore.top xstep.xchannel.xcore.bottom
+ xrest_core.top xrest_core.bottom
+ dark9 dark8 dark7 dark6 dark5 dark4 dark3 dark2 dark1 dark0 valid_dark overrange_dark reset_miss_dark
+ step9 step8 step7 step6 step5 step4 step3 step2 step1 step0 valid_step overrange_step reset_miss_step
tran 1n 31.81u 0 5n
set held_cores = ( xdark.xchannel.xcore xstep.xchannel.xcore xrest_core )
set code_columns = ( dark step )
let code_time = 31.76u
.endc
.csparam code_pedestal={pedestal} pad_analog={vdd} pad_low={vddd}
.include ../line_checks.sp
.control
let pedestal = code_pedestal
let line = 17.36u

* the judged row's crossings on cmp, and the rest's signal crossing. meas keeps seven
* digits, 10 ps at 20 us, so each crossing is taken from the opening of its search, to
* better than 1 ps. a crossing not found stays at -1 from that opening.
let reset_from = line + 1.5u
let signal_from = line + 3.3u
foreach column dark step
  let reset_after = -1
  let signal_after = -1
  meas tran reset_after trig at=$&reset_from targ v(cmp_{$column}) val=$&half rise=1 td=$&reset_from
  meas tran signal_after trig at=$&signal_from targ v(cmp_{$column}) val=$&half rise=1 td=$&signal_from
  let t_reset_{$column} = reset_from + reset_after
  let t_signal_{$column} = signal_from + signal_after
end
let signal_after = -1
meas tran signal_after trig at=$&signal_from targ v(rest_cmp) val=$&half rise=1 td=$&signal_from
let t_signal_rest = signal_from + signal_after
meas tran col_reset_step find v(col_step) at=$&t_reset_step
meas tran col_signal_step find v(col_step) at=$&t_signal_step
let step = col_reset_step - col_signal_step
let exact_dark = pedestal + ((t_signal_dark - t_reset_dark) - 1.85u) / 10n
let exact_step = pedestal + ((t_signal_step - t_reset_step) - 1.85u) / 10n
let reset_count = (t_reset_dark - line - 1.5u) / 10n - v(dshift)[0]
let rest_lead = (t_signal_step - t_signal_rest) / 10n

* column-load bias line at the dark column's crossings
meas tran vbload_reset find v(vbload) at=$&t_reset_dark
meas tran vbload_signal find v(vbload) at=$&t_signal_dark
let vbload_drift_uv = (vbload_signal - vbload_reset) * 1e6

* static drop of each line at mid-row over the judged row's line, in mV
let line_end = line + 14.4u
meas tran vdda_mid avg v(vdda) from=$&line to=$&line_end
meas tran vss_mid avg v(vss) from=$&line to=$&line_end
meas tran vddg_mid avg v(vddg) from=$&line to=$&line_end
meas tran vssg_mid avg v(vssg) from=$&line to=$&line_end
meas tran vddd_mid avg v(vddd) from=$&line to=$&line_end
meas tran vssd_mid avg v(vssd) from=$&line to=$&line_end
let drop_vdda = (pad_analog - vdda_mid) * 1e3
let drop_vss = vss_mid * 1e3
let drop_vddg = (pad_low - vddg_mid) * 1e3
let drop_vssg = vssg_mid * 1e3
let drop_vddd = (pad_low - vddd_mid) * 1e3
let drop_vssd = vssd_mid * 1e3

* crossing times from the judged row's start, whole ns and ps apart, since echo keeps
* six digits
foreach crossing t_reset_dark t_signal_dark t_reset_step t_signal_step
  let from_start = ($crossing - line) * 1e9
  let {$crossing}_ns = floor(from_start)
  let {$crossing}_ps = (from_start - {$crossing}_ns) * 1000
end

echo "row_line held_state_mv=$&held_state_mv dark_code=$&code_dark step_code=$&code_step dark_flags=$&flag_errors_dark step_flags=$&flag_errors_step"
echo "row_line dark_exact=$&exact_dark step_exact=$&exact_step step=$&step reset_count=$&reset_count vbload_drift_uv=$&vbload_drift_uv rest_lead=$&rest_lead"
echo "row_line t_reset_dark=$&t_reset_dark t_signal_dark=$&t_signal_dark t_reset_step=$&t_reset_step t_signal_step=$&t_signal_step"
echo "row_line t_reset_dark_ns=$&t_reset_dark_ns t_reset_dark_ps=$&t_reset_dark_ps t_signal_dark_ns=$&t_signal_dark_ns t_signal_dark_ps=$&t_signal_dark_ps"
echo "row_line t_reset_step_ns=$&t_reset_step_ns t_reset_step_ps=$&t_reset_step_ps t_signal_step_ns=$&t_signal_step_ns t_signal_step_ps=$&t_signal_step_ps"
echo "row_line drop_vdda=$&drop_vdda drop_vss=$&drop_vss drop_vddg=$&drop_vddg drop_vssg=$&drop_vssg drop_vddd=$&drop_vddd drop_vssd=$&drop_vssd"
echo "row_line done"
.endc
