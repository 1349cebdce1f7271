* comparator gain stage, level shift to vddg
.subckt gain_stage in out vbgain vddg vssg vss

* current source from vddg, 1:1 with the bench master
xsource out vbgain vddg vddg sg13_lv_pmos w=0.5u l=1u

* hv input, since the preamplifier output can reach vdda. 1u x 2u trips near 0.8 V at 1 uA.
* its gate sets the preamplifier output pole near 0.55 MHz; a smaller gate doubles that
* bandwidth but raises the comparator noise by a third.
xinput out in vssg vss sg13_hv_nmos w=1u l=2u
.ends gain_stage
