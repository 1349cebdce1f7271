* one column channel: load, core and the column logic's input load. decks include
* column_load and core beside it.

.subckt channel col vbload ramp s1 s2 vbtail vbgain cmp vdda vss vddg vssg vddd vssd
xload col vbload vss column_load
xcore col ramp s1 s2 cmp vbtail vbgain vdda vddg vssg vss core

* cmp route from the gain stage to the logic, about 10 um of Metal2
xcmp_wire cmp vss cparasitic c=1.5f

* the synchroniser's first flip-flop loads cmp on transistors before the bridge
xsync_load sync_q vssd cmp vddd vddd vssd sg13g2_dfrbpq_1
.ends channel
