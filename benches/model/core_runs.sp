* model block runs: the core alone, from the state after auto-zero
.include ../core_bias.sp
.include ../ramp_settings.sp
.include ../line_timing.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* column levels follow vdda, as the pixel's reset drain does
.param col_reset={vdd-1.8}

* pass settings, changed by alterparam between passes
.param col_drop=0 ramp_hold={v_top} fall_start=40u step_time=40u step_size=0
.param fall_clocks=200 sweep_start=5u
* the sweep covers the gain's range and a little more in 5.6 us, so that at high gain it
* moves slowly through the levels at which the ramp's nearness keeps the input pair
* active and the held node's coupling changes
.param sweep_span={0.56/gain}

vdda vdda 0 {vdd}
vcore_a vdda_core 0 {vdd}
vddd vddd 0 {vddd}
vcore_d vddd_core 0 {vddd}

xbias vbtail vbgain vdda vddd 0 core_bias

* ramp settings, readable in the control block
vprobe_az probe_az 0 {v_az}
vprobe_top probe_top 0 {v_top}
vprobe_step probe_step 0 {lsb_step}
vprobe_shift probe_shift 0 {d_shift}
vprobe_head probe_head 0 {signal_head}
vprobe_gain probe_gain 0 {gain}
vprobe_pedestal probe_pedestal 0 {pedestal}

* s1 from 50 ns, held closed past the line's end so that the lowest level's crossing
* comes before it opens, and s2 over 0.4 to 1.4 us, both through the line's local buffers
vs1 s1_drive 0 pwl(0 0 50n 0 52n {vdd})
vs2 s2_drive 0 pwl(0 0 400n 0 402n {vdd} 1.400u {vdd} 1.402u 0)
rs1 s1_drive s1 1k
cs1 s1 0 50f
rs2 s2_drive s2 1k
cs2 s2 0 50f

* ramp: auto-zero at v_az, the top level, then a hold level, a fall at the
* line's slope and a step, the last three set for each pass
vbase ramp_base 0 pwl(0 {v_az} 1.450u {v_az} 1.452u {v_top} 2.300u {v_top}
+ 2.302u {ramp_hold} {fall_start} {ramp_hold}
+ {fall_start+fall_clocks*10n} {ramp_hold-fall_clocks*lsb_step})
vstep ramp_drive ramp_base pwl(0 0 {step_time} 0 {step_time+5n} {step_size})
rramp ramp_drive ramp 500

* column: the follower's output resistance and the line's capacitance. it steps
* down over 0.3 us after the reset crossing, or falls by sweep_span over 5.6 us from sweep_start.
vpixel pixel 0 pwl(0 {col_reset} 1.8u {col_reset} 2.1u {col_reset-col_drop}
+ {sweep_start} {col_reset-col_drop} {sweep_start+5.6u} {col_reset-col_drop-sweep_span})
rpixel pixel col 40k
ccol col 0 1.5p

xcore col ramp s1 s2 cmp vbtail vbgain vdda_core vddd_core 0 0 core

* cmp into the synchroniser's first flip-flop
xwire_cmp cmp 0 cparasitic c=3f
xload q qn 0 cmp vddd vddd 0 sg13g2_dfrbp_1

.ic v(xcore.top)={v_az} v(xcore.bottom)={col_reset}

* both gear and trapezoidal integration stop now and then with a time step too small
* at a decision, at no pass in particular. each pass runs trapezoidal, with 1e13 ohm
* from every node (0.08 pA on the held node), and a pass that stops short is run once
* more under gear.
.option method=trap rshunt=1e13

.control
save v(ramp) v(xcore.top) v(col) v(cmp) v(vddd) v(probe_az) v(probe_top) v(probe_step) v(probe_shift)
+ v(probe_gain) v(probe_pedestal)

* sweep: the held node against the column with the ramp above it, and the
* held node's drift at both ends of the range
alterparam col_drop=0
alterparam sweep_start=5u
reset
tran 1n 13.6u 0 5n
let reached = time[length(time) - 1]
if reached lt 13.6u - 1n
  echo "model_run retry pass=sweep"
  reset
  option method=gear
  tran 1n 13.6u 0 5n
  let reached = time[length(time) - 1]
  if reached lt 13.6u - 1n
    echo "model_run short pass=sweep"
  end
  option method=trap
end
let value = v(probe_top)[0]
set ramp_top = "$&value"
let value = v(probe_step)[0]
set lsb_step = "$&value"
let value = v(vddd)[0] / 2
set half = "$&value"
let value = v(probe_gain)[0]
set gain = "$&value"
let v_az = v(probe_az)[0]
let d_shift = v(probe_shift)[0]
let signal_head = v(probe_head)[0]
let pedestal = v(probe_pedestal)[0]
echo "model_run settings v_az=$&v_az v_top=$ramp_top lsb_step=$lsb_step d_shift=$&d_shift signal_head=$&signal_head gain=$gain pedestal=$&pedestal"
meas tran drift_start find v(xcore.top) at=2.4u
meas tran drift_end find v(xcore.top) at=4.9u
let droop_high = (drift_end - drift_start) / 2.5u
echo "model_run drift level=$&drift_end rate=$&droop_high"
meas tran drift_start find v(xcore.top) at=11.0u
meas tran drift_end find v(xcore.top) at=13.5u
let droop_low = (drift_end - drift_start) / 2.5u
echo "model_run drift level=$&drift_end rate=$&droop_low"
let k = 0
while k le 56
  let at_time = 5u + k * 0.1u
  meas tran sweep_col find v(col) at=$&at_time
  meas tran sweep_top find v(xcore.top) at=$&at_time
  echo "model_run sweep col=$&sweep_col top=$&sweep_top"
  let k = k + 1
end
destroy all

* at each common mode: the held level and the signal ramp's crossing at the line's
* slope from the ramp's top, then the delay after a step of overdrive
* The drops are those of full scale at unity gain. The column takes each divided by the
* gain, so that the ramp meets it after the same number of clocks at every gain.
foreach drop 0 0.12 0.24 0.36 0.46 0.555
  let column_drop = $drop / $gain
  set column_drop = "$&column_drop"
  let clocks = $drop * 2100 + 150
  alterparam col_drop=$column_drop
  alterparam sweep_start=40u
  alterparam ramp_hold=$ramp_top
  alterparam fall_start=3.35u
  alterparam fall_clocks=$&clocks
  alterparam step_time=40u
  alterparam step_size=0
  reset
  let stop = 3.35u + clocks * 10n
  tran 1n $&stop 0 5n
  let reached = time[length(time) - 1]
  if reached lt $&stop - 1n
    echo "model_run retry pass=level drop=$column_drop"
    reset
    option method=gear
    tran 1n $&stop 0 5n
    let reached = time[length(time) - 1]
    if reached lt $&stop - 1n
      echo "model_run short pass=level drop=$column_drop"
    end
    option method=trap
  end
  meas tran held_level find v(xcore.top) at=3.34u
  meas tran col_level find v(col) at=3.34u
  let t_zero = -1
  let t_cmp = -1
  let cm_level = -1
  let ramp_zero = -1
  meas tran t_zero when v(ramp)=v(xcore.top) td=3.35u
  meas tran t_cmp when v(cmp)=$half rise=1 td=3.35u
  meas tran cm_level find v(xcore.top) at=$&t_zero
  meas tran ramp_zero find v(ramp) at=$&t_zero
  let share = ($ramp_top - held_level) / ($ramp_top - ramp_zero)
  let ramp_delay = t_cmp - t_zero
  let zero_clocks = (t_zero - 3.35u) / 10n
  echo "model_run level drop=$column_drop col=$&col_level top=$&held_level cm=$&cm_level share=$&share zero_clocks=$&zero_clocks ramp_delay=$&ramp_delay"
  let hold = held_level + 40 * $lsb_step
  set hold = "$&hold"
  set share = "$&share"
  destroy all

  alterparam ramp_hold=$hold
  alterparam fall_start=40u
  reset
  tran 1n 2.8u 0 5n
  let reached = time[length(time) - 1]
  if reached lt 2.8u - 1n
    echo "model_run retry pass=margin drop=$column_drop"
    reset
    option method=gear
    tran 1n 2.8u 0 5n
    let reached = time[length(time) - 1]
    if reached lt 2.8u - 1n
      echo "model_run short pass=margin drop=$column_drop"
    end
    option method=trap
  end
  meas tran top_still find v(xcore.top) at=2.79u
  meas tran ramp_still find v(ramp) at=2.79u
  let margin = ramp_still - top_still
  set margin = "$&margin"
  destroy all

  alterparam step_time=2.8u
  foreach overdrive 1e-3 2e-3 4e-3 8e-3 16e-3 32e-3 64e-3
    let size = -($margin + $overdrive) / $share
    alterparam step_size=$&size
    reset
    tran 1n 4.8u 0 5n
    let reached = time[length(time) - 1]
    if reached lt 4.8u - 1n
      echo "model_run retry pass=step drop=$column_drop overdrive=$overdrive"
      reset
      option method=gear
      tran 1n 4.8u 0 5n
      let reached = time[length(time) - 1]
      if reached lt 4.8u - 1n
        echo "model_run short pass=step drop=$column_drop overdrive=$overdrive"
      end
      option method=trap
    end
    let t_cmp = -1
    meas tran t_cmp when v(cmp)=$half rise=1 td=2.8u
    meas tran ramp_after find v(ramp) at=2.81u
    meas tran top_after find v(xcore.top) at=2.81u
    let differential = ramp_after - top_after
    let step_delay = t_cmp - 2.8025u
    echo "model_run step drop=$column_drop overdrive=$overdrive differential=$&differential step_delay=$&step_delay"
    destroy all
  end
end
echo "model_run done"
.endc
