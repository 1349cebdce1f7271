fd_droop: FD drift of a dark pixel between the two crossings, and the net leakage into FD

.include line_timing.sp
.include photodiode.sp
.include column_line.sp
.include pixel_bias.sp
.include ../cells/pixel.sp
.include ../cells/column_load.sp

* crossings of the dark line
.param t_reset=1.95u t_signal=3.80u

* supply and references
vsupply vdda 0 {vdd}
xbias vdda vbload vrd 0 pixel_bias
xrow sel rst_n tx s1 s2 0 row_controls
vreset_time reset_probe 0 {t_reset}
vsignal_time signal_probe 0 {t_signal}

* dark pixel on its column
xpixel vdda vrd rst_n tx sel pd fd top 0 pixel
xdiode pd 0 photodiode electrons=0
xline top col vdda vrd 0 column_line
xload col vbload 0 column_load

* a second dark pixel with FD and column held still near the first one's levels after
* reset, so the FD source carries the net leakage into FD and no displacement current
xpixel_held vdda vrd rst_n tx sel pd_held fd_held col_held 0 pixel
xdiode_held pd_held 0 photodiode electrons=0
vheld fd_held 0 {vdd-0.55}
vcolumn_held col_held 0 {vdd-1.6}

.ic v(fd)={vdd-0.6}

.save v(fd) v(col) v(reset_probe) v(signal_probe) i(vheld)

.control
tran 2n 4.5u

* FD slope before and after the transfer pulse (2.30 to 2.80 us), from window averages.
* the after window starts at 3.8 us, because FD follows the column's return through the
* follower's gate-source capacitance until about 3.6 us.
meas tran before_early avg v(fd) from=1.4u to=1.84u
meas tran before_late avg v(fd) from=1.84u to=2.28u
meas tran after_early avg v(fd) from=3.8u to=4.15u
meas tran after_late avg v(fd) from=4.15u to=4.5u
let slope_before = (before_late - before_early) / 0.44u
let slope_after = (after_late - after_early) / 0.35u

* follower gain from the transfer kick
meas tran fd_low find v(fd) at=2.28u
meas tran fd_high find v(fd) at=2.78u
meas tran col_low find v(col) at=2.28u
meas tran col_high find v(col) at=2.78u
let follower_gain = (col_high - col_low) / (fd_high - fd_low)

* leakage drift from the reset crossing to the signal crossing, positive where FD rises.
* the kick of the pulse is left out, and the pulse itself is charged at the mean of the two slopes.
let t_reset = v(reset_probe)[0]
let t_signal = v(signal_probe)[0]
let drift = slope_before * (2.30u - t_reset) + (slope_before + slope_after) * 0.25u + slope_after * (t_signal - 2.80u)
let fd_droop_lsb = drift * follower_gain / 0.5m
let fd_droop_mv = drift * 1e3

* net leakage into FD, positive where it raises FD
meas tran held_current avg i(vheld) from=1.4u to=2.28u
let fd_leakage_pa = held_current * 1e12

echo "fd_droop_lsb = $&fd_droop_lsb"
echo "fd_droop_mv = $&fd_droop_mv"
echo "fd_leakage_pa = $&fd_leakage_pa"
echo "follower_gain = $&follower_gain"
.endc
.end
