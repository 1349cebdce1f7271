noise: follower, column load and comparator chain through the CDS filter, plus kTC on C_H

.include ramp_settings.sp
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

* FD floats in use. a noiseless 1 Tohm sets its DC level and adds nothing.
rfd_level vrd fd 1e12 noisy=0

xdiode pd 0 photodiode electrons=0
xpixel vdda vrd rst_n tx sel pd fd pixel_out 0 pixel
xline pixel_out col vdda vrd 0 column_line
xload col vbload 0 column_load

* the core's blocks, with the hold loop closed at DC only: the inductor stands for
* the auto-zeroed charge on top, and opens above a fraction of a hertz
xcds col top bottom out s1 s2 vdda 0 cds
xpreamp ramp top out vbtail vdda 0 preamp
xgain out cmp vbgain vddd 0 gain_stage
xwires top bottom out cmp 0 core_wires
lhold out top 1e12

* ramp at V_AZ through the ramp buffer's resistance
vramp ramp_drive 0 dc {v_az} ac 1
rramp ramp_drive ramp 500

.control
noise v(out) vramp dec 40 10 10g
setplot noise1
let f = frequency
let out_psd = onoise_spectrum^2
let gain = onoise_spectrum / inoise_spectrum
* 1 kHz, two decades into the sweep
let gain_low = gain[80]

* net gain from the column to the decision, as the ramp settings take it
let g_net = 0.983

* CDS: the two decisions difference the noise with |2 sin(pi f T)|^2. The read noise
* is taken at the dark crossing interval, and a full-scale line's is printed beside it.
let cds = 4 * sin(pi * f * 1.85u)^2
let shaped_total = integ(out_psd * cds)
let chain_dark = sqrt(shaped_total[length(shaped_total) - 1]) / gain_low / g_net * 1e6
let cds = 4 * sin(pi * f * 11.45u)^2
let shaped_total = integ(out_psd * cds)
let chain_full_scale = sqrt(shaped_total[length(shaped_total) - 1]) / gain_low / g_net * 1e6

* kTC of C_H at this run's temperature
let kelvin = $temp + 273.15
let ktc_uv = sqrt(1.380649e-23 * kelvin / 250f) * 1e6
let noise_lsb = sqrt(chain_dark^2 + ktc_uv^2) / 500
let full_scale_lsb = sqrt(chain_full_scale^2 + ktc_uv^2) / 500

echo "noise is an estimate from .noise of the schematic, with estimated wire loads on the core, plus kTC on C_H, not a transient noise run"
echo "chain_uv = $&chain_dark"
echo "chain_full_scale_uv = $&chain_full_scale"
echo "ktc_uv = $&ktc_uv"
echo "preamp_gain = $&gain_low"
echo "noise_lsb = $&noise_lsb"
echo "noise_full_scale_lsb = $&full_scale_lsb"
.endc
.end
