early_crossing: a column already past the ramp top when the reset window opens, logic through d_cosim

.include ramp_settings.sp
.include line_bench.sp
.include photodiode.sp
.include column_line.sp
.include ../cells/pixel.sp
.include ../cells/column_load.sp
.include ../cells/core.sp
.include ../cells/channel.sp
.include rest_of_row.sp
.include logic_pair.sp

* column levels follow vdda, as the pixel's reset drain does
.param col_reset={vdd-1.8}

* the rest of the row is dark
.param rest_electrons=0 rest_per_kelvin=0 rest_per_volt=0

xline vdda vss vddg vssg vddd vssd rest_vdda rest_vss rest_vddg rest_vssg rest_vddd rest_vssd
+ vrd vbload vbtail vbgain sel rst_n tx s1 s2 rest_s1 rest_s2
+ clk logic_rst_n reset_window signal_window ramp line_bench

* two columns driven through a follower's output resistance. the early one rises by
* 40 mV after auto-zero, as a pixel whose reset level creeps up would, so its held node
* sits above the ramp top and the comparator trips before the ramp falls.
vnormal normal_drive 0 {col_reset}
rnormal normal_drive col_normal 40k
cnormal col_normal 0 1.5p
vearly early_drive 0 pwl(0 {col_reset} 1.42u {col_reset} 1.44u {col_reset+40m})
rearly early_drive col_early 40k
cearly col_early 0 1.5p

xnormal col_normal vbload ramp s1 s2 vbtail vbgain cmp_normal vdda vss vddg vssg vddd vssd channel
xearly col_early vbload ramp s1 s2 vbtail vbgain cmp_early vdda vss vddg vssg vddd vssd channel
.ic v(xnormal.xcore.top)={v_az} v(xnormal.xcore.bottom)={vdd-1.7}
.ic v(xearly.xcore.top)={v_az} v(xearly.xcore.bottom)={vdd-1.7}

acmp [cmp_normal cmp_early] [d_cmp_normal d_cmp_early] cmp_bridge
.model cmp_bridge adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p)

xlogic clk logic_rst_n reset_window signal_window d_cmp_normal d_cmp_early
+ normal9 normal8 normal7 normal6 normal5 normal4 normal3 normal2 normal1 normal0
+ valid_normal overrange_normal reset_miss_normal
+ early9 early8 early7 early6 early5 early4 early3 early2 early1 early0
+ valid_early overrange_early reset_miss_early
+ rest_cmp rest_counting rest_synchronising vddd 0 logic_pair

.control
save cmp_normal cmp_early reset_miss_normal reset_miss_early reset_window vddd
tran 1n 2.4u 0 5n

let half = v(vddd)[0] / 2

* flags once the reset window has closed
foreach column normal early
  let level = -1
  meas tran level find v(reset_miss_$column) at=2.35u
  let flag = level gt half
  let reset_miss_$column = flag
end

* cmp at the window's opening
meas tran cmp_open_normal find v(cmp_normal) at=1.65u
meas tran cmp_open_early find v(cmp_early) at=1.65u

echo "reset_miss_normal = $&reset_miss_normal"
echo "reset_miss_early = $&reset_miss_early"
echo "cmp_at_open_normal_v = $&cmp_open_normal"
echo "cmp_at_open_early_v = $&cmp_open_early"
.endc
.end
