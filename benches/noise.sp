noise: follower, column load and comparator chain through the CDS filter, plus kTC on C_H

.include ramp_settings.sp
.include line_timing.sp
.include pixel_bias.sp
.include core_bias.sp
.include photodiode.sp
.include column_line.sp
.include ../cells/pixel.sp
.include ../cells/column_load.sp
.include ../cells/cds.sp
.include ../cells/preamp.sp
.include ../cells/gain_stage.sp
.include core_wires.sp

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xpixel_bias vdda vbload vrd 0 pixel_bias
xcore_bias vbtail vbgain vdda vddd 0 core_bias

* row selected, reset and transfer off, S1 closed, S2 open
vsel sel 0 {vdd}
vrst rst_n 0 {vdd}
vtx tx 0 0
vs1 s1 0 {vdd}
vs2 s2 0 0

* FD floats in use. a noiseless 1 Tohm sets its DC level and adds nothing. FD sits at
* its reset level for the dark pixel and 0.6 V / gain lower after a full-scale transfer,
* where its junctions leak more.
vfd_level fd_level 0 {vdd-0.6}
rfd_level fd_level fd 1e12 noisy=0
.csparam fd_full_scale={vdd-0.6-0.6/gain}

xdiode pd 0 photodiode electrons=0
xpixel vdda vrd rst_n tx sel pd fd pixel_out 0 pixel
xline pixel_out col vdda vrd 0 column_line
xload col vbload 0 column_load

* the core's blocks, with the hold loop closed at DC only: the inductor stands for
* the auto-zeroed charge on top, and opens above a fraction of a hertz
xcds col top bottom out s1 s2 vdda 0 cds
xpreamp ramp top out vbtail vdda 0 preamp
xgain out cmp vbgain vddd 0 0 gain_stage
xwires top bottom out cmp 0 core_wires
lhold out top 1e12

* ramp at V_AZ through the buffers and line of both array edges
vramp ramp_drive 0 dc {v_az} ac 1
rramp ramp_drive ramp {(ramp_buffer_r + ramp_line_r/2)/2}

.csparam g_net={g_net} column_lsb_uv={lsb*1e6} code_pedestal={pedestal} signal_pass={3.35u+signal_head*10n}

.control

* kTC of C_H at this run's temperature
let kelvin = $temp + 273.15
let ktc_uv = sqrt(1.380649e-23 * kelvin / 250f) * 1e6

* decision intervals. the two ramps pass v_top 1.85 us apart, plus the signal ramp's head start,
* and code 1023 lies 1023 - P clocks above the pedestal P.
let interval_dark = signal_pass - 1.50u
let interval_full_scale = interval_dark + (1023 - code_pedestal) * 10n

echo "noise is an estimate from .noise of the schematic, with estimated wire loads on the core, plus kTC on C_H, not a transient noise run"
echo "ktc_uv = $&ktc_uv"
echo "g_net = $&g_net"
let interval_us = interval_full_scale * 1e6
echo "interval_full_scale_us = $&interval_us"

* dark pixel. CDS differences the noise of the two decisions with |2 sin(pi f T)|^2.
noise v(out) vramp dec 40 10 10g
setplot noise1
let out_psd = onoise_spectrum^2
* gain at 1 kHz, two decades into the sweep
let gain_low = onoise_spectrum[80] / inoise_spectrum[80]
let cds = 4 * sin(pi * frequency * interval_dark)^2
let shaped_total = integ(out_psd * cds)
let chain_dark = sqrt(shaped_total[length(shaped_total) - 1]) / gain_low / g_net * 1e6
let noise_uv = sqrt(chain_dark^2 + ktc_uv^2)
let noise_lsb = noise_uv / column_lsb_uv
echo "chain_uv = $&chain_dark"
echo "preamp_gain = $&gain_low"
echo "noise_uv = $&noise_uv"
echo "noise_lsb = $&noise_lsb"

* full-scale pixel, FD at its full-scale level
alter vfd_level dc = $&fd_full_scale
noise v(out) vramp dec 40 10 10g
setplot noise3
let out_psd = onoise_spectrum^2
let gain_low = onoise_spectrum[80] / inoise_spectrum[80]
let cds = 4 * sin(pi * frequency * interval_full_scale)^2
let shaped_total = integ(out_psd * cds)
let chain_full_scale = sqrt(shaped_total[length(shaped_total) - 1]) / gain_low / g_net * 1e6
let noise_full_scale_uv = sqrt(chain_full_scale^2 + ktc_uv^2)
let full_scale_lsb = noise_full_scale_uv / column_lsb_uv
echo "chain_full_scale_uv = $&chain_full_scale"
echo "noise_full_scale_uv = $&noise_full_scale_uv"
echo "noise_full_scale_lsb = $&full_scale_lsb"
.endc
.end
