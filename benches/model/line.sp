* model bench line: two cores converting a 100 mV / gain and a near full-scale column
* step in a dark row, logic through d_cosim. the bench's script includes the sign-off
* netlist and the logic pair ahead of this deck, and the steps and the gain after it.
.include ../ramp_settings.sp
.include ../line_bench.sp
.include ../photodiode.sp
.include ../column_line.sp
.include ../rest_of_row.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* column levels follow vdda, as the pixel's reset drain does
.param col_reset={vdd-1.8}
.param small_step={0.1/gain} large_step={0.48/gain}
.param rest_electrons=0 rest_per_kelvin=0 rest_per_volt=0

xline vdda vss vddg vssg vddd vssd rest_vdda rest_vss rest_vddg rest_vssg rest_vddd rest_vssd
+ vrd vbload vbtail vbgain sel rst_n tx s1 s2 rest_s1 rest_s2
+ clk logic_rst_n reset_window signal_window ramp line_bench

* each column steps down over 0.3 us from the transfer pulse, through the
* follower's output resistance, into the line's capacitance
vsmall small_drive 0 pwl(0 {col_reset} 2.3u {col_reset} 2.6u {col_reset-small_step})
rsmall small_drive col_small 40k
csmall col_small 0 1.5p
vlarge large_drive 0 pwl(0 {col_reset} 2.3u {col_reset} 2.6u {col_reset-large_step})
rlarge large_drive col_large 40k
clarge col_large 0 1.5p

xsmall col_small ramp s1 s2 cmp_small vbtail vbgain vdda vddg vssg vss core
xlarge col_large ramp s1 s2 cmp_large vbtail vbgain vdda vddg vssg vss core
xwire_small cmp_small vss cparasitic c=3f
xwire_large cmp_large vss cparasitic c=3f
asmall [cmp_small] [d_cmp_small] cmp_bridge
alarge [cmp_large] [d_cmp_large] cmp_bridge
.model cmp_bridge adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p)

xlogic clk logic_rst_n reset_window signal_window d_cmp_small d_cmp_large
+ small9 small8 small7 small6 small5 small4 small3 small2 small1 small0
+ valid_small overrange_small reset_miss_small
+ large9 large8 large7 large6 large5 large4 large3 large2 large1 large0
+ valid_large overrange_large reset_miss_large
+ rest_cmp rest_counting rest_synchronising vddd 0 logic_pair

* the codes are read as the signal window closes, at every gain
.csparam code_read={3.35u+(signal_head+d_shift+1100)*10n}

.ic v(xsmall.top)={v_az} v(xsmall.bottom)={col_reset} v(xlarge.top)={v_az} v(xlarge.bottom)={col_reset}

.control
save cmp_small cmp_large col_small col_large vdda vddd ramp
+ xsmall.top xsmall.bottom xlarge.top xlarge.bottom xrest_core.top xrest_core.bottom
+ small9 small8 small7 small6 small5 small4 small3 small2 small1 small0 valid_small overrange_small reset_miss_small
+ large9 large8 large7 large6 large5 large4 large3 large2 large1 large0 valid_large overrange_large reset_miss_large
let stop = code_read + 50n
tran 1n $&stop 0 5n
set held_cores = ( xrest_core )
set code_columns = ( small large )
let code_time = code_read
.endc
.include ../line_checks.sp
.control
let held_error = max(abs(v(xsmall.top)[0] - v(ramp)[0]), abs(v(xlarge.top)[0] - v(ramp)[0]))
echo "model_line held_error=$&held_error rest_held_mv=$&held_state_mv"

foreach column small large
  let code = code_{$column}
  let flags = flag_errors_{$column}
  let t_reset = -1
  let t_signal = -1
  meas tran t_reset when v(cmp_$column)=$&half rise=1 td=1.5u
  meas tran t_signal when v(cmp_$column)=$&half rise=1 td=3.3u
  meas tran col_reset_level find v(col_$column) at=$&t_reset
  meas tran col_signal_level find v(col_$column) at=$&t_signal
  let step = col_reset_level - col_signal_level
  echo "model_line column=$column code=$&code flags=$&flags step=$&step t_reset=$&t_reset t_signal=$&t_signal"
end
echo "model_line done"
.endc
