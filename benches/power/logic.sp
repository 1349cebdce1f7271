* power line, logic part: the routed column logic on the kit's cell transistors, with
* its extracted net loads, driven by the line's clock and reset, by cmp and the windows
* as the analog part made them, and by the global count. the bench's script includes the
* sign-off header, the routed netlist, the inputs with each skip cut out (stimulus.sp)
* and the run's end (timeline.sp) ahead of this deck, and the charge readout after it.
.include ../ramp_settings.sp
.include ../line_timing.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vlogic vddd 0 {vddd}
vclock_tree clock_d 0 {vddd}

* clock and reset. the windows come from the stimulus, so the controls' own go nowhere.
xcontrols clk logic_rst_n unused_reset_window unused_signal_window 0 logic_controls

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
+ vddd clock_d 0 column_logic_routed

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

* damped trapezoidal steps, as on the whole line, where the clock pin's current rang.
* xmu 0.2 stopped at 6.03 us on a time step too small once the row's rails were in the
* analog part, and 0.1 at 1.84 us, so a line that stops short is taken again by gear.
.option reltol=1e-3 method=trap xmu=0.3 klu

.control
save vlogic#branch vclock_tree#branch vpin_clk#branch
+ vpin9#branch vpin8#branch vpin7#branch vpin6#branch vpin5#branch
+ vpin4#branch vpin3#branch vpin2#branch vpin1#branch vpin0#branch
+ full9 full8 full7 full6 full5 full4 full3 full2 full1 full0 valid_full overrange_full reset_miss_full
+ cmp vddd
tran 1n $&logic_end 0 2n
let reached = time[length(time) - 1]
if reached lt logic_end - 1n
  echo "power_logic retry"
  reset
  option method=gear
  tran 1n $&logic_end 0 2n
  let reached = time[length(time) - 1]
  if reached lt logic_end - 1n
    echo "power_logic short"
  end
end
set held_cores = ( )
set code_columns = ( full )
.endc
.include ../line_checks.sp
.control
let supply = v(vddd)[0]
let q_logic = integ(i(vlogic))
let q_clock = integ(i(vclock_tree))

* pins take charge from their driver's supply on rising edges only
let q_pins = 0 * time
foreach pin vpin_clk vpin9 vpin8 vpin7 vpin6 vpin5 vpin4 vpin3 vpin2 vpin1 vpin0
  let current = i($pin)
  let q_pins = q_pins + integ(current * (current gt 0))
end
echo "power_logic supply=$&supply code=$&code_full flags=$&flag_errors_full"
echo "power_logic done"
.endc
