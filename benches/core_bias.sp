* bias references of the column cores in the row

* each master is core_ratio copies of its column device, at one array edge, with its
* line decoupled there and at the far edge. the columns hang in the middle. the 1280 tails
* follow the ramp and kick vbtail through their drains, which moved the dark code by
* 0.5 LSB with a 1:32 master and 20 pF, so the tail line is as stiff as the load line.
.param core_ratio=128 core_line_r=200 core_edge_c=100p

.subckt core_bias vbtail vbgain vdda vddg vss

* tail reference, 1.5 uA a column out of copies of the preamplifier tail device
xtail_master tail_master tail_master vdda vdda sg13_hv_pmos w=2u l=4u m={core_ratio}
itail tail_master vss {core_ratio*1.5u}
ctail_master vdda tail_master {core_edge_c}
rtail_master tail_master vbtail {core_line_r/2}
rtail_far vbtail tail_far {core_line_r/2}
ctail_far vdda tail_far {core_edge_c}

* gain stage reference, 1.0 uA a column out of copies of its current source, on the
* gain stages' own 1.2 V line so that vbgain follows the sources' supply
xgain_master gain_master gain_master vddg vddg sg13_lv_pmos w=0.5u l=1u m={core_ratio}
igain gain_master vss {core_ratio*1u}
cgain_master vddg gain_master {core_edge_c}
rgain_master gain_master vbgain {core_line_r/2}
rgain_far vbgain gain_far {core_line_r/2}
cgain_far vddg gain_far {core_edge_c}
.ends core_bias
