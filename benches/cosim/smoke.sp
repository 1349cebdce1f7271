boncolumn d_cosim smoke test, a dark column and a 100 LSB step in one line

.param vddd=1.2 d_shift=15 pedestal=2 signal_head=0
.include ../line_timing.sp

xcontrols clk rst_n reset_window signal_window 0 logic_controls

* comparator outputs, crossings off the clock grid
* Both reset crossings are first sampled by reset edge 32 (k_rst = 34). The
* dark signal crossing is first sampled by signal edge 32 (code 2) and the step
* crossing by signal edge 130 (code 100).
vdark dark_drive 0 pwl(0 0 1.9683u 0 1.9685u {vddd} 2.300u {vddd} 2.3002u 0
+ 3.8213u 0 3.8215u {vddd})
rdark dark_drive cmp_dark 200
cdark cmp_dark 0 10f
vstep step_drive 0 pwl(0 0 1.9677u 0 1.9679u {vddd} 2.300u {vddd} 2.3002u 0
+ 4.8017u 0 4.8019u {vddd})
rstep step_drive cmp_step 200
cstep cmp_step 0 10f

* global counter's pedestal, one DC level a bit
vpedestal4 pedestal4 0 {vddd*(floor(pedestal/16)-2*floor(pedestal/32))}
vpedestal3 pedestal3 0 {vddd*(floor(pedestal/8)-2*floor(pedestal/16))}
vpedestal2 pedestal2 0 {vddd*(floor(pedestal/4)-2*floor(pedestal/8))}
vpedestal1 pedestal1 0 {vddd*(floor(pedestal/2)-2*floor(pedestal/4))}
vpedestal0 pedestal0 0 {vddd*(floor(pedestal)-2*floor(pedestal/2))}

* into the logic
* The threshold band is closed because an unknown on clk makes two posedges.
abridge [clk rst_n reset_window signal_window cmp_dark cmp_step
+ pedestal4 pedestal3 pedestal2 pedestal1 pedestal0 0]
+ [d_clk d_rst_n d_reset_window d_signal_window d_cmp_dark d_cmp_step
+ d_pedestal4 d_pedestal3 d_pedestal2 d_pedestal1 d_pedestal0 d_rest_cmp] to_logic
.model to_logic adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)

* global counter and both columns in one Icarus image
* The image path is taken from the working directory, so the deck runs from
* the project root.
alogic [d_clk d_rst_n d_reset_window d_signal_window d_cmp_dark d_cmp_step
+ d_pedestal4 d_pedestal3 d_pedestal2 d_pedestal1 d_pedestal0 d_rest_cmp]
+ [d_dark9 d_dark8 d_dark7 d_dark6 d_dark5 d_dark4 d_dark3 d_dark2 d_dark1 d_dark0
+ d_dark_valid d_dark_overrange d_dark_reset_miss
+ d_step9 d_step8 d_step7 d_step6 d_step5 d_step4 d_step3 d_step2 d_step1 d_step0
+ d_step_valid d_step_overrange d_step_reset_miss
+ d_gc9 d_gc8 d_gc7 d_gc6 d_gc5 d_gc4 d_gc3 d_gc2 d_gc1 d_gc0
+ d_rest_counting d_rest_synchronising] column_logic_model
.model column_logic_model d_cosim simulation="ivlng"
+ sim_args=["build/cosim/column_logic_cosim.vvp"] delay=10p

* back to analog, each output loaded by a readout input
adac [d_dark9 d_dark8 d_dark7 d_dark6 d_dark5 d_dark4 d_dark3 d_dark2 d_dark1 d_dark0
+ d_dark_valid d_dark_overrange d_dark_reset_miss
+ d_step9 d_step8 d_step7 d_step6 d_step5 d_step4 d_step3 d_step2 d_step1 d_step0
+ d_step_valid d_step_overrange d_step_reset_miss]
+ [dark9 dark8 dark7 dark6 dark5 dark4 dark3 dark2 dark1 dark0
+ valid_dark overrange_dark reset_miss_dark
+ step9 step8 step7 step6 step5 step4 step3 step2 step1 step0
+ valid_step overrange_step reset_miss_step] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n)
cdark9 dark9 0 5f
cdark8 dark8 0 5f
cdark7 dark7 0 5f
cdark6 dark6 0 5f
cdark5 dark5 0 5f
cdark4 dark4 0 5f
cdark3 dark3 0 5f
cdark2 dark2 0 5f
cdark1 dark1 0 5f
cdark0 dark0 0 5f
cdarkv valid_dark 0 5f
cdarko overrange_dark 0 5f
cdarkm reset_miss_dark 0 5f
cstep9 step9 0 5f
cstep8 step8 0 5f
cstep7 step7 0 5f
cstep6 step6 0 5f
cstep5 step5 0 5f
cstep4 step4 0 5f
cstep3 step3 0 5f
cstep2 step2 0 5f
cstep1 step1 0 5f
cstep0 step0 0 5f
cstepv valid_step 0 5f
cstepo overrange_step 0 5f
cstepm reset_miss_step 0 5f

.control
set num_threads=1
save dark9 dark8 dark7 dark6 dark5 dark4 dark3 dark2 dark1 dark0 valid_dark
+ overrange_dark reset_miss_dark step9 step8 step7 step6 step5 step4 step3 step2
+ step1 step0 valid_step overrange_step reset_miss_step
tran 0.2n 5.4u 0 1n

foreach column dark step
  let code = 0
  let weight = 512
  foreach bit 9 8 7 6 5 4 3 2 1 0
    let level = -1
    meas tran level find v($column$bit) at=5.3u
    if level > 0.6
      let code = code + weight
    end
    let weight = weight / 2
  end
  let t_valid = -1
  meas tran t_valid when v(valid_$column)=0.6 rise=1
  let t_valid_ns = t_valid * 1e9
  let overrange_v = -1
  meas tran overrange_v find v(overrange_$column) at=5.3u
  let reset_miss_v = -1
  meas tran reset_miss_v find v(reset_miss_$column) at=5.3u
  echo "smoke_code_$column = $&code"
  echo "smoke_valid_ns_$column = $&t_valid_ns"
  echo "smoke_overrange_v_$column = $&overrange_v"
  echo "smoke_reset_miss_v_$column = $&reset_miss_v"
end
.endc

.end
