* model bench line: two cores converting a 100 mV and a full-scale column step,
* logic through d_cosim. the bench's script includes the logic pair ahead of this deck.
.include ../ramp_settings.sp
.include ../line_bench.sp

* column levels follow vdda, as the pixel's reset drain does
.param col_reset={vdd-1.8}
.param small_step=0.1 large_step=0.48

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xline vdda vddd vrd vbload vbtail vbgain sel rst_n tx s1 s2
+ clk logic_rst_n reset_window signal_window ramp 0 line_bench

* each column steps down over 0.3 us from the transfer pulse, through the
* follower's output resistance, into the line's capacitance
vsmall small_drive 0 pwl(0 {col_reset} 2.3u {col_reset} 2.6u {col_reset-small_step})
rsmall small_drive col_small 40k
csmall col_small 0 1.5p
vlarge large_drive 0 pwl(0 {col_reset} 2.3u {col_reset} 2.6u {col_reset-large_step})
rlarge large_drive col_large 40k
clarge col_large 0 1.5p

xsmall col_small ramp s1 s2 cmp_small vbtail vbgain vdda vddd 0 core
xlarge col_large ramp s1 s2 cmp_large vbtail vbgain vdda vddd 0 core
xwire_small cmp_small 0 cparasitic c=3f
xwire_large cmp_large 0 cparasitic c=3f
asmall [cmp_small] [d_cmp_small] cmp_bridge
alarge [cmp_large] [d_cmp_large] cmp_bridge
.model cmp_bridge adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p)

xlogic clk logic_rst_n reset_window signal_window d_cmp_small d_cmp_large
+ small9 small8 small7 small6 small5 small4 small3 small2 small1 small0
+ valid_small overrange_small reset_miss_small
+ large9 large8 large7 large6 large5 large4 large3 large2 large1 large0
+ valid_large overrange_large reset_miss_large
+ vddd 0 logic_pair

.ic v(xsmall.top)={v_az} v(xsmall.bottom)={col_reset} v(xlarge.top)={v_az} v(xlarge.bottom)={col_reset}

.control
save cmp_small cmp_large col_small col_large vddd ramp
+ xsmall.top xsmall.bottom xlarge.top xlarge.bottom
+ small9 small8 small7 small6 small5 small4 small3 small2 small1 small0 valid_small overrange_small reset_miss_small
+ large9 large8 large7 large6 large5 large4 large3 large2 large1 large0 valid_large overrange_large reset_miss_large
tran 1n 14.45u 0 5n

let half = v(vddd)[0] / 2
let held_error = max(abs(v(xsmall.top)[0] - v(ramp)[0]), abs(v(xlarge.top)[0] - v(ramp)[0]))
echo "model_line held_error=$&held_error"

foreach column small large
  let code = 0
  let weight = 512
  foreach bit 9 8 7 6 5 4 3 2 1 0
    let level = -1
    meas tran level find v($column$bit) at=14.4u
    if level > half
      let code = code + weight
    end
    let weight = weight / 2
  end
  let valid = -1
  let overrange = -1
  let reset_miss = -1
  meas tran valid find v(valid_$column) at=14.4u
  meas tran overrange find v(overrange_$column) at=14.4u
  meas tran reset_miss find v(reset_miss_$column) at=14.4u
  let flags = (valid gt half) + 2 * (overrange gt half) + 4 * (reset_miss gt half)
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
