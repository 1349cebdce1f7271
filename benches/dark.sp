dark: a dark line until its code is latched, one mismatch sample a run

.include ramp_settings.sp
.include line_bench.sp
.include lit_column.sp
.include logic_pair.sp

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xline vdda vddd vrd vbload vbtail vbgain sel rst_n tx s1 s2
+ clk logic_rst_n reset_window signal_window ramp 0 line_bench

xdark vdda vddd vrd vbload vbtail vbgain sel rst_n tx s1 s2 ramp
+ fd col cmp d_cmp 0 lit_column electrons=0

* the image's second column sees no crossing
aidle [0] [d_idle] idle_bridge
.model idle_bridge adc_bridge(in_low=0.5 in_high=0.5)

xlogic clk logic_rst_n reset_window signal_window d_cmp d_idle
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ valid overrange reset_miss
+ idle9 idle8 idle7 idle6 idle5 idle4 idle3 idle2 idle1 idle0
+ idle_valid idle_overrange idle_reset_miss
+ vddd 0 logic_pair

.control
save cmp vddd ramp vdda xdark.xchannel.xcore.top xdark.xchannel.xcore.bottom code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid
tran 1n 4.4u 0 5n

let half = v(vddd)[0] / 2
let pedestal = 2

* held state set by .ic, as found at time zero
let top_error = abs(v(xdark.xchannel.xcore.top)[0] - v(ramp)[0])
let bottom_error = abs(v(xdark.xchannel.xcore.bottom)[0] - v(vdda)[0] + 1.7)
let held_state_mv = max(top_error, bottom_error) * 1e3

* latched code, once valid
let latched = 0
let weight = 512
foreach bit 9 8 7 6 5 4 3 2 1 0
  let level = -1
  meas tran level find v(code$bit) at=4.35u
  if level > half
    let latched = latched + weight
  end
  let weight = weight / 2
end
let level = -1
meas tran level find v(valid) at=4.35u
if level < half
  let latched = 1023
end

* unquantised code from cmp's edges
meas tran t_reset when v(cmp)=$&half rise=1 td=1.5u
meas tran t_signal when v(cmp)=$&half rise=1 td=3.3u
let exact = pedestal + ((t_signal - 3.35u) - (t_reset - 1.5u)) / 10n
let agreement = abs(latched - exact)

echo "held_state_mv = $&held_state_mv"
echo "dark_code_lsb = $&exact"
echo "latched_code = $&latched"
echo "code_agreement_lsb = $&agreement"
.endc
.end
