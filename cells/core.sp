* column core: analog cds and auto-zeroed comparator
.include cds.sp
.include preamp.sp
.include gain_stage.sp

.subckt core col ramp s1 s2 cmp vbtail vbgain vdda vddg vssg vss
xcds col top bottom out s1 s2 vdda vss cds
xpreamp ramp top out vbtail vdda vss preamp
xgain out cmp vbgain vddg vssg vss gain_stage
.ends core
