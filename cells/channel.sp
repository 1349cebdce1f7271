* one column channel: load, core and the hook-up to the column logic
.include column_load.sp
.include core.sp

.subckt channel col vbload ramp s1 s2 vbtail vbgain cmp d_cmp vdda vddd vss
xload col vbload vss column_load
xcore col ramp s1 s2 cmp vbtail vbgain vdda vddd vss core

* cmp route from the gain stage to the logic, about 10 um of Metal2
xcmp_wire cmp vss cparasitic c=1.5f

* the synchroniser's first flip-flop loads cmp on transistors before the bridge
xsync_load sync_q vss cmp vddd vddd vss sg13g2_dfrbpq_1

* threshold band closed at mid-supply, 100 ps as the flip-flop's input stage
acmp [cmp] [d_cmp] cmp_bridge
.model cmp_bridge adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p)
.ends channel
