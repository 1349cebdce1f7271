* line timing of one 17.36 us line

* row and switch controls, vss to vdda through the row driver's impedance
.subckt row_controls sel rst_n tx s1 s2 vss
vsel sel_drive vss pwl(0 0 2n {vdd} 14.700u {vdd} 14.702u 0)
vrst rst_drive vss pwl(0 {vdd} 50n {vdd} 52n 0 350n 0 380n {vdd})
vtx tx_drive vss pwl(0 0 2.300u 0 2.302u {vdd} 2.800u {vdd} 2.802u 0)
vs1 s1_drive vss pwl(0 0 50n 0 52n {vdd} 14.600u {vdd} 14.602u 0)
vs2 s2_drive vss pwl(0 0 400n 0 402n {vdd} 1.400u {vdd} 1.402u 0)

* 2 kohm row driver into the row wire of 1280 pixels (about 1 pF)
rsel sel_drive sel 2k
csel sel vss 1p
rrst rst_drive rst_n 2k
crst rst_n vss 1p
rtx tx_drive tx 2k
ctx tx vss 1p

* column switch controls are local buffers
rs1 s1_drive s1 1k
cs1 s1 vss 50f
rs2 s2_drive s2 1k
cs2 s2 vss 50f
.ends row_controls

* logic windows and clock, vss to vddd. each window opens d_shift clocks after its
* ramp starts to fall, so the comparator's delay is spent before edge 0.
.subckt logic_controls clk logic_rst_n reset_window signal_window vss
.param reset_open={1.5u+d_shift*10n} signal_open={3.35u+d_shift*10n}
vclk clk_drive vss pulse(0 {vddd} 5n 0.2n 0.2n 4.8n 10n)
vrstn rstn_drive vss pwl(0 0 20n 0 20.2n {vddd})
vrw rw_drive vss pwl(0 0 {reset_open} 0 {reset_open+0.2n} {vddd}
+ {reset_open+640n} {vddd} {reset_open+640.2n} 0)
vsw sw_drive vss pwl(0 0 {signal_open} 0 {signal_open+0.2n} {vddd}
+ {signal_open+11u} {vddd} {signal_open+11.0002u} 0)
rclk clk_drive clk 200
cclk clk vss 10f
rrstn rstn_drive logic_rst_n 200
crstn logic_rst_n vss 10f
rrw rw_drive reset_window 200
crw reset_window vss 10f
rsw sw_drive signal_window 200
csw signal_window vss 10f
.ends logic_controls

* ramp: idle at v_az, top at v_top, falls lsb_step each 10 ns clock
.subckt ramp_generator ramp vss v_az=0.8 v_top=0.816 lsb_step=0.485m
vramp ramp_drive vss pwl(0 {v_az} 1.450u {v_az} 1.452u {v_top} 1.500u {v_top}
+ 2.140u {v_top-64*lsb_step} 2.300u {v_top-64*lsb_step} 2.302u {v_top}
+ 3.350u {v_top} 14.350u {v_top-1100*lsb_step} 14.550u {v_top-1100*lsb_step} 14.552u {v_az})

* shared ramp buffer output resistance
rramp ramp_drive ramp 500
.ends ramp_generator
