* bias references of the column core
.subckt core_bias vbtail vbgain vdda vddd vss

* tail reference, 1.5 uA out of a copy of the preamplifier tail device
xtail_master vbtail vbtail vdda vdda sg13_hv_pmos w=2u l=4u
itail vbtail vss 1.5u
ctail vdda vbtail 1p

* gain stage reference, 1.0 uA out of a copy of its current source
xgain_master vbgain vbgain vddd vddd sg13_lv_pmos w=0.5u l=1u
igain vbgain vss 1u
cgain vddd vbgain 1p
.ends core_bias
