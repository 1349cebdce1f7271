readout: two pixels, column lines and loads through the transfer

.include line_timing.sp
.include photodiode.sp
.include column_line.sp
.include pixel_bias.sp
.include ../cells/pixel.sp
.include ../cells/column_load.sp

* charge of the step pixel. The photodiode model keeps about half of it back at tt, so it gives
* about 50 mV on the column in one run where full transfer would give 100 mV.
.param step_electrons=1425

* supply and references
vsupply vdda 0 {vdd}
vcharge charge_probe 0 {step_electrons}
xbias vdda vbload vrd 0 pixel_bias
xrow sel rst_n tx s1 s2 0 row_controls

* dark column
xpixel_dark vdda vrd rst_n tx sel pd_dark fd_dark top_dark 0 pixel
xdiode_dark pd_dark 0 photodiode electrons=0
xline_dark top_dark col_dark vdda vrd 0 column_line
vmeter_dark col_dark sink_dark 0
xload_dark sink_dark vbload 0 column_load

* step column
xpixel_step vdda vrd rst_n tx sel pd_step fd_step top_step 0 pixel
xdiode_step pd_step 0 photodiode electrons={step_electrons}
xline_step top_step col_step vdda vrd 0 column_line
vmeter_step col_step sink_step 0
xload_step sink_step vbload 0 column_load

* column ends as the core loads them, until the core exists:
* S1 at w 1 um, L 0.6 um, C_H of 250 fF, and the preamplifier input held near V_AZ
* through 50 kohm (1/gm of the auto-zeroed preamplifier) with its 8 fF gate
vinput input_set 0 0.8
xsample_dark col_dark s1 bottom_dark 0 sg13_hv_nmos w=1u l=0.6u ng=1
xhold_dark top_plate_dark bottom_dark cap_cmim w=12.85u l=12.85u
rinput_dark input_set top_plate_dark 50k
xgate_dark top_plate_dark 0 cparasitic c=8f
xsample_step col_step s1 bottom_step 0 sg13_hv_nmos w=1u l=0.6u ng=1
xhold_step top_plate_step bottom_step cap_cmim w=12.85u l=12.85u
rinput_step input_set top_plate_step 50k
xgate_step top_plate_step 0 cparasitic c=8f

* FD holds the level the last line's reset left on it
.ic v(fd_dark)={vdd-0.6} v(fd_step)={vdd-0.6}

.save v(vdda) v(charge_probe) v(fd_dark) v(fd_step) v(col_dark) v(col_step) i(vmeter_step) i(vmeter_dark)

.control
tran 2n 3.72u

* levels
meas tran reset_step find v(col_step) at=1.4u
meas tran signal_step find v(col_step) at=3.6u
meas tran reset_dark find v(col_dark) at=1.4u
meas tran signal_dark find v(col_dark) at=3.6u
meas tran fd_reset_step find v(fd_step) at=1.4u
meas tran fd_signal_step find v(fd_step) at=3.6u
meas tran fd_peak_dark max v(fd_dark) from=2.2u to=2.9u
meas tran fd_peak_step max v(fd_step) from=2.2u to=2.9u
meas tran col_min_dark min v(col_dark) from=0.4u to=3.7u
meas tran col_min_step min v(col_step) from=0.4u to=3.7u
meas tran current_step avg i(vmeter_step) from=1.4u to=3.6u

* settling against the step column's final value, taken as the exponential through
* three points after the dark column's drift is removed
let settle = v(col_step) - v(col_dark)
meas tran settle_a find settle at=3.5u
meas tran settle_b find settle at=3.6u
meas tran settle_c find settle at=3.7u
let first = settle_b - settle_a
let second = settle_c - settle_b
let residual = abs(first) + abs(second)
if abs(first) > 1e-6
  let ratio = second / first
  if ratio > 0
    if ratio < 0.9
      let residual = abs(second / (1 - ratio))
    end
  end
end

* fastest fall, at the end of the transfer pulse
let slope = deriv(v(col_step))
meas tran slew_step min slope from=2.25u to=3.0u

let fd_peak = fd_peak_dark
if fd_peak_step > fd_peak_dark
  let fd_peak = fd_peak_step
end
let col_min = col_min_dark
if col_min_step < col_min_dark
  let col_min = col_min_step
end

* figures
let supply = v(vdda)[0]
let electrons = v(charge_probe)[0]
let fd_margin = supply - fd_peak
let fd_step = fd_reset_step - fd_signal_step
let col_step = reset_step - signal_step
let col_step_mv = col_step * 1000
let dark_shift_mv = (reset_dark - signal_dark) * 1000
let settle_lsb = residual / 0.5m
let current_ua = current_step * 1e6
let gain = col_step / fd_step
let fd_step_mv = fd_step * 1000
* these take the whole set charge as transferred, so the model's lag reads as extra FD capacitance
let fd_cap_ff = electrons * 1.602e-19 / fd_step * 1e15
let gain_uv = fd_step / electrons * 1e6
let slew = -slew_step * 1e-6
let electrons_100mv = electrons * 0.1 / col_step
echo "fd_peak_margin_v = $&fd_margin"
echo "col_reset_v = $&reset_step"
echo "col_step_mv = $&col_step_mv"
echo "dark_shift_mv = $&dark_shift_mv"
echo "settle_lsb = $&settle_lsb"
echo "load_vds_min_v = $&col_min"
echo "column_current_ua = $&current_ua"
echo "follower_gain = $&gain"
echo "fd_step_mv = $&fd_step_mv"
echo "fd_capacitance_ff = $&fd_cap_ff"
echo "conversion_gain_uv_per_e = $&gain_uv"
echo "electrons_per_100mv = $&electrons_100mv"
echo "col_slew_v_per_us = $&slew"
.endc
.end
