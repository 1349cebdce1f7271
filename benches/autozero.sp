* column core auto-zero settling from a full-scale line
.include ../cells/core.sp
.include core_bias.sp
.include ramp_settings.sp
.include line_timing.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* column levels follow vdda, as the pixel's reset drain does
.param col_reset={vdd-1.8}
.param col_full={col_reset-0.54}

* supplies, core separate from bias and load
vdda vdda 0 {vdd}
vcore_a vdda_core 0 {vdd}
vddd vddd 0 {vddd}
vgain_supply vddg 0 {vddd}
vgain_return vssg 0 0

xbias vbtail vbgain vdda vddg 0 core_bias

* s1 closes at 50 ns from the line timing
xrow sel rst_n tx s1 s2_line 0 row_controls

* s2 held closed for 5 us, same driver impedance as the line timing
vs2 s2_drive 0 pwl(0 0 400n 0 402n {vdd} 5.400u {vdd} 5.402u 0)
rs2 s2_drive s2 1k
cs2 s2 0 50f

* ramp idle at v_az through the ramp buffer. its 20 mV fall at 9 us, above the held
* node, shows the share of the ramp that feeds through the input pair into top.
vramp ramp_drive 0 pwl(0 {v_az} 9.0u {v_az} 9.2u {v_az-20m})
rramp ramp_drive ramp 500

* pixel follower returns the column from full scale to reset as s2 closes.
* the 100 mV step after s2 opens gives the coupling into top and the droop state.
vpixel pixel 0 pwl(0 {col_full} 400n {col_full} 420n {col_reset} 6.000u {col_reset} 6.020u {col_reset-0.1})
rpixel pixel col 40k
ccol col 0 1.5p

xcore col ramp s1 s2 cmp vbtail vbgain vdda_core vddg vssg 0 core

* cmp into a flip-flop d pin
xwire_cmp cmp 0 cparasitic c=3f
xload q qn 0 cmp vddd vddd 0 sg13g2_dfrbp_1

* held state after a full-scale conversion
.ic v(xcore.top)={v_az-0.53} v(xcore.bottom)={col_full}

.control
save v(xcore.top) v(ramp) v(col) v(s2) v(cmp) i(vcore_a) i(vgain_supply) i(vgain_return)
tran 1n 9.6u 0 2n
wrdata autozero_settling.txt v(xcore.top) v(ramp) v(s2)

let s2_half = vecmax(v(s2)) / 2
meas tran t_close when v(s2)=$&s2_half rise=1
meas tran top_final avg v(xcore.top) from=5.0u to=5.39u
meas tran ramp_final avg v(ramp) from=5.0u to=5.39u

let error = abs(v(xcore.top) - top_final)
let late = (error gt 0.125m) * (time lt 5.39u)
let settle_us = (vecmax(late * time) - t_close) * 1e6
let offset_mv = (top_final - ramp_final) * 1e3

meas tran top_open find v(xcore.top) at=5.45u
meas tran top_held find v(xcore.top) at=6.0u
let injection_mv = (top_open - top_final) * 1e3
let held_step_mv = (top_held - top_final) * 1e3

meas tran col_before find v(col) at=6.0u
meas tran top_after find v(xcore.top) at=7.0u
meas tran col_after find v(col) at=7.0u
let coupling = (top_after - top_held) / (col_after - col_before)

meas tran top_droop find v(xcore.top) at=8.9u
let droop_mv = (top_droop - top_after) * 1e3

meas tran ramp_before find v(ramp) at=8.9u
meas tran ramp_after find v(ramp) at=9.5u
meas tran top_ramped find v(xcore.top) at=9.5u
let ramp_share = 1 - (top_ramped - top_droop) / (ramp_after - ramp_before)
let net_gain = coupling / ramp_share

meas tran tail_current avg i(vcore_a) from=5.0u to=5.39u
meas tran gain_current avg i(vgain_supply) from=5.0u to=5.39u
meas tran return_current avg i(vgain_return) from=5.0u to=5.39u
let vdda_ua = -tail_current * 1e6
let vddg_ua = -gain_current * 1e6
let vssg_ua = return_current * 1e6
meas tran cmp_az find v(cmp) at=5.39u

echo "settle_us = $&settle_us"
echo "offset_mv = $&offset_mv"
echo "injection_mv = $&injection_mv"
echo "held_step_mv = $&held_step_mv"
echo "droop_mv = $&droop_mv"
echo "hold_coupling = $&coupling"
echo "ramp_share = $&ramp_share"
echo "net_gain = $&net_gain"
echo "core_vdda_ua = $&vdda_ua"
echo "core_vddg_ua = $&vddg_ua"
echo "core_vssg_ua = $&vssg_ua"
echo "cmp_az_v = $&cmp_az"
.endc
.end
