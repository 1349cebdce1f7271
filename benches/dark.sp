dark: a dark line until its code is latched, one mismatch sample a run

.include ramp_settings.sp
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
+ fd line_top col cmp d_cmp lit_column electrons=0

.csparam code_pedestal={pedestal} signal_pass={3.35u+signal_head*10n}
* the code is read 100 clocks after the signal window opens, past a dark column's carry
* at every gain
.csparam code_read={3.35u+(signal_head+d_shift+100)*10n}
vdshift dshift 0 {d_shift}

* the image's second column sees no crossing
aidle [0] [d_idle] idle_bridge
.model idle_bridge adc_bridge(in_low=0.5 in_high=0.5)

xlogic clk logic_rst_n reset_window signal_window d_cmp d_idle
+ dark9 dark8 dark7 dark6 dark5 dark4 dark3 dark2 dark1 dark0
+ valid_dark overrange_dark reset_miss_dark
+ idle9 idle8 idle7 idle6 idle5 idle4 idle3 idle2 idle1 idle0
+ valid_idle overrange_idle reset_miss_idle
+ rest_cmp rest_counting rest_synchronising vddd 0 logic_pair

.control
save dshift cmp vddd ramp vdda xdark.xchannel.xcore.top xdark.xchannel.xcore.bottom
+ xrest_core.top xrest_core.bottom
+ dark9 dark8 dark7 dark6 dark5 dark4 dark3 dark2 dark1 dark0 valid_dark overrange_dark reset_miss_dark
let stop = code_read + 50n
tran 1n $&stop 0 5n
set held_cores = ( xdark.xchannel.xcore xrest_core )
set code_columns = ( dark )
let code_time = code_read
.endc
.include line_checks.sp
.control
let pedestal = code_pedestal

* latched code, once valid
let latched = code_dark
let level = -1
meas tran level find v(valid_dark) at=$&code_time
if level < half
  let latched = 1023
end

* unquantised code from cmp's edges
meas tran t_reset when v(cmp)=$&half rise=1 td=1.5u
meas tran t_signal when v(cmp)=$&half rise=1 td=3.3u
let exact = pedestal + ((t_signal - signal_pass) - (t_reset - 1.5u)) / 10n
let agreement = abs(latched - exact)
let reset_count = (t_reset - 1.5u) / 10n - v(dshift)[0]

echo "held_state_mv = $&held_state_mv"
echo "dark_code_lsb = $&exact"
echo "latched_code = $&latched"
echo "code_agreement_lsb = $&agreement"
echo "reset_count = $&reset_count"
.endc
.end
