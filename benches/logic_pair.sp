* column logic of two columns, the global counter and the rest of the row's logic, one
* Icarus image. libvvp holds one simulation a process, so a deck has exactly one of these.
.subckt logic_pair clk logic_rst_n reset_window signal_window d_cmp_first d_cmp_second
+ first9 first8 first7 first6 first5 first4 first3 first2 first1 first0 first_valid
+ first_overrange first_reset_miss
+ second9 second8 second7 second6 second5 second4 second3 second2 second1 second0
+ second_valid second_overrange second_reset_miss
+ rest_cmp rest_counting rest_synchronising vddd vss

* global counter's pedestal, one DC level a bit
* Five bits would silently wrap a pedestal outside 0 to 31 or round one that is not
* whole, so high_level divides by zero for either and the run stops.
.param high_level={vddd/(pedestal >= 0 && pedestal <= 31 && pedestal == floor(pedestal))}
vpedestal4 pedestal4 vss {high_level*(floor(pedestal/16)-2*floor(pedestal/32))}
vpedestal3 pedestal3 vss {high_level*(floor(pedestal/8)-2*floor(pedestal/16))}
vpedestal2 pedestal2 vss {high_level*(floor(pedestal/4)-2*floor(pedestal/8))}
vpedestal1 pedestal1 vss {high_level*(floor(pedestal/2)-2*floor(pedestal/4))}
vpedestal0 pedestal0 vss {high_level*(floor(pedestal)-2*floor(pedestal/2))}

abridge [clk logic_rst_n reset_window signal_window
+ pedestal4 pedestal3 pedestal2 pedestal1 pedestal0 rest_cmp]
+ [d_clk d_rst_n d_reset_window d_signal_window
+ d_pedestal4 d_pedestal3 d_pedestal2 d_pedestal1 d_pedestal0 d_rest_cmp] to_logic
.model to_logic adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)

alogic [d_clk d_rst_n d_reset_window d_signal_window d_cmp_first d_cmp_second
+ d_pedestal4 d_pedestal3 d_pedestal2 d_pedestal1 d_pedestal0 d_rest_cmp]
+ [d_first9 d_first8 d_first7 d_first6 d_first5 d_first4 d_first3 d_first2 d_first1 d_first0
+ d_first_valid d_first_overrange d_first_reset_miss
+ d_second9 d_second8 d_second7 d_second6 d_second5 d_second4 d_second3 d_second2
+ d_second1 d_second0 d_second_valid d_second_overrange d_second_reset_miss
+ d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1
+ d_count0 d_rest_counting d_rest_synchronising] column_logic_model
.model column_logic_model d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/cosim/column_logic_cosim.vvp"] delay=10p

* outputs to analog, each loaded as a readout input
adac [d_first9 d_first8 d_first7 d_first6 d_first5 d_first4 d_first3 d_first2 d_first1 d_first0
+ d_first_valid d_first_overrange d_first_reset_miss
+ d_second9 d_second8 d_second7 d_second6 d_second5 d_second4 d_second3 d_second2
+ d_second1 d_second0 d_second_valid d_second_overrange d_second_reset_miss]
+ [first9 first8 first7 first6 first5 first4 first3 first2 first1 first0
+ first_valid first_overrange first_reset_miss
+ second9 second8 second7 second6 second5 second4 second3 second2 second1 second0
+ second_valid second_overrange second_reset_miss] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n)
cfirst9 first9 vss 5f
cfirst8 first8 vss 5f
cfirst7 first7 vss 5f
cfirst6 first6 vss 5f
cfirst5 first5 vss 5f
cfirst4 first4 vss 5f
cfirst3 first3 vss 5f
cfirst2 first2 vss 5f
cfirst1 first1 vss 5f
cfirst0 first0 vss 5f
cfirst_valid first_valid vss 5f
cfirst_overrange first_overrange vss 5f
cfirst_reset_miss first_reset_miss vss 5f
csecond9 second9 vss 5f
csecond8 second8 vss 5f
csecond7 second7 vss 5f
csecond6 second6 vss 5f
csecond5 second5 vss 5f
csecond4 second4 vss 5f
csecond3 second3 vss 5f
csecond2 second2 vss 5f
csecond1 second1 vss 5f
csecond0 second0 vss 5f
csecond_valid second_valid vss 5f
csecond_overrange second_overrange vss 5f
csecond_reset_miss second_reset_miss vss 5f

* the rest's clock gate enables as 0 to 1 V levels
arest [d_rest_counting d_rest_synchronising] [rest_counting rest_synchronising] enables
.model enables dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
.ends logic_pair
