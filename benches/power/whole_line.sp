power_whole: one full-scale line on transistors, the routed logic with its net loads included

.include ../ramp_settings.sp
.include ../charges.sp
.include ../line_bench.sp
.include ../photodiode.sp
.include ../column_line.sp
.include ../../cells/pixel.sp
.include ../../cells/column_load.sp
.include ../../cells/core.sp
.include ../rest_of_row.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/logic/column_logic_routed.sp
.include $ROOT/build/power/global_count.sp

* the full-scale charge of the line benches, about 480 mV on the column, and the rest of
* the row alike
.param rest_electrons={full_electrons} rest_per_kelvin={full_per_kelvin} rest_per_volt={full_per_volt}

xline vdda vss vddg vssg vddd vssd rest_vdda rest_vss rest_vddg rest_vssg rest_vddd rest_vssd
+ vrd vbload vbtail vbgain sel rst_n tx s1 s2 rest_s1 rest_s2
+ clk logic_rst_n reset_window signal_window ramp line_bench

* this deck runs without XSPICE, so the rest's logic draws its idle charge alone
vrest_counting rest_counting 0 0
vrest_synchronising rest_synchronising 0 0

* the column's own supplies at mid-row, each through an ammeter. the masters' currents
* are shared by the 1280 columns of the row.
vpixel vdda pixel_a 0
vcore_a vdda core_a 0
vcore_g vddg core_g 0
vlogic vddd logic_d 0
vclock_tree vddd clock_d 0
.csparam pad_analog={vdd} pad_gain={vddd}

xdiode pd 0 photodiode electrons={full_electrons} per_kelvin={full_per_kelvin} per_volt={full_per_volt}
xpixel pixel_a vrd rst_n tx sel pd fd pixel_out 0 pixel
xcolumn_line pixel_out col pixel_a vrd 0 column_line
xload col vbload vss column_load
xcore col ramp s1 s2 cmp vbtail vbgain core_a core_g vssg vss core
xcmp_wire cmp vss cparasitic c=1.5f
.ic v(fd)={vdd-0.6} v(xcore.top)={v_az} v(xcore.bottom)={vdd-1.7}

* global count from the bench counter, as PWL so that no XSPICE device limits the time step
xcount drive9 drive8 drive7 drive6 drive5 drive4 drive3 drive2 drive1 drive0 0 global_count_bus

* count bus: 200 ohm drivers, ammeters at each column pin
rcount9 drive9 bus9 200
rcount8 drive8 bus8 200
rcount7 drive7 bus7 200
rcount6 drive6 bus6 200
rcount5 drive5 bus5 200
rcount4 drive4 bus4 200
rcount3 drive3 bus3 200
rcount2 drive2 bus2 200
rcount1 drive1 bus1 200
rcount0 drive0 bus0 200
vpin9 bus9 count9 0
vpin8 bus8 count8 0
vpin7 bus7 count7 0
vpin6 bus6 count6 0
vpin5 bus5 count5 0
vpin4 bus4 count4 0
vpin3 bus3 count3 0
vpin2 bus2 count2 0
vpin1 bus1 count1 0
vpin0 bus0 count0 0

* clock driver into the column's clock pin
rclk clk clk_driven 200
cclk clk_driven 0 10f
vpin_clk clk_driven clk_pin 0

xlogic clk_pin logic_rst_n cmp reset_window signal_window
+ count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ full9 full8 full7 full6 full5 full4 full3 full2 full1 full0 valid_full overrange_full reset_miss_full
+ logic_d clock_d vssd column_logic_routed

* code outputs into the readout bus
cfull9 full9 0 5f
cfull8 full8 0 5f
cfull7 full7 0 5f
cfull6 full6 0 5f
cfull5 full5 0 5f
cfull4 full4 0 5f
cfull3 full3 0 5f
cfull2 full2 0 5f
cfull1 full1 0 5f
cfull0 full0 0 5f
cvalid_full valid_full 0 5f
coverrange_full overrange_full 0 5f
creset_miss_full reset_miss_full 0 5f

* damp the trapezoidal rule and use klu. undamped, the clock pin current rings, the
* rectified pin integral counts it, and the line stops at 14.5 us with a time step too small.
* with the rest of the row, xmu 0.4 and gear both stop at the reset crossing, and with the
* routed logic xmu 0.2 stops where the signal window opens.
.option reltol=1e-3 method=trap xmu=0.1 klu

.control
save vpixel#branch vcore_a#branch vcore_g#branch vlogic#branch vclock_tree#branch vpin_clk#branch
+ v.xline.vbias_analog#branch v.xline.vbias_gain#branch
+ vpin9#branch vpin8#branch vpin7#branch vpin6#branch vpin5#branch
+ vpin4#branch vpin3#branch vpin2#branch vpin1#branch vpin0#branch
+ full9 full8 full7 full6 full5 full4 full3 full2 full1 full0 valid_full overrange_full reset_miss_full
+ cmp core_a logic_d vdda vddd ramp xcore.top xcore.bottom xrest_core.top xrest_core.bottom
tran 1n 17.36u 0 2n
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
let q_logic = integ(i(vlogic))
let q_clock = integ(i(vclock_tree))
let q_bias_a = integ(i(v.xline.vbias_analog))
let q_bias_g = integ(i(v.xline.vbias_gain))

* pins draw their charge from the driver's supply on rising edges only
let pin_charge = 0
foreach pin vpin_clk vpin9 vpin8 vpin7 vpin6 vpin5 vpin4 vpin3 vpin2 vpin1 vpin0
  let current = i($pin)
  let q_pin = integ(current * (current gt 0))
  let pin_charge = pin_charge + q_pin[last]
end

let pixel_uw = q_pixel[last] / line * pad_analog * 1e6
let core_analog_uw = q_core_a[last] / line * pad_analog * 1e6
let gain_stage_uw = q_core_g[last] / line * pad_gain * 1e6
let logic_uw = q_logic[last] / line * pad_gain * 1e6
let clock_tree_uw = q_clock[last] / line * pad_gain * 1e6
let pins_uw = pin_charge / line * pad_gain * 1e6
let bias_uw = (q_bias_a[last] * pad_analog + q_bias_g[last] * pad_gain) / line / 1280 * 1e6
let column_uw = pixel_uw + core_analog_uw + gain_stage_uw + logic_uw + clock_tree_uw + pins_uw + bias_uw

echo "held_state_mv = $&held_state_mv"
echo "pixel_uw = $&pixel_uw"
echo "core_analog_uw = $&core_analog_uw"
echo "gain_stage_uw = $&gain_stage_uw"
echo "logic_uw = $&logic_uw"
echo "clock_tree_uw = $&clock_tree_uw"
echo "pins_uw = $&pins_uw"
echo "bias_uw = $&bias_uw"
echo "column_uw = $&column_uw"
echo "full_scale_code = $&code_full"
echo "flag_errors = $&flag_errors_full"
.endc
.end
