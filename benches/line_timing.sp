* line timing of 17.36 us lines

* lines of one row, vss to vdda through the row driver's impedance. the row starts
* row_start after time zero. wire_c holds the row wire and, in benches without the rest
* of the row, the gates of its 1280 pixels.
.subckt row_lines sel rst_n tx vss row_start=0 wire_c=1p
vsel sel_drive vss pwl(0 0 2n {vdd} 14.700u {vdd} 14.702u 0) td={row_start}
vrst rst_drive vss pwl(0 {vdd} 50n {vdd} 52n 0 350n 0 380n {vdd}) td={row_start}
vtx tx_drive vss pwl(0 0 2.300u 0 2.302u {vdd} 2.800u {vdd} 2.802u 0) td={row_start}

* 2 kohm row driver
rsel sel_drive sel 2k
csel sel vss {wire_c}
rrst rst_drive rst_n 2k
crst rst_n vss {wire_c}
rtx tx_drive tx 2k
ctx tx vss {wire_c}
.ends row_lines

* column switch controls, the same every line. each column has a buffer of its own
* (1 kohm into 50 fF of local wire), and columns of them stand in parallel here.
.subckt column_switches s1 s2 vss columns=1
vs1 s1_drive vss pwl(0 0 50n 0 52n {vdd} 14.600u {vdd} 14.602u 0 17.36u 0) r=0
vs2 s2_drive vss pwl(0 0 400n 0 402n {vdd} 1.400u {vdd} 1.402u 0 17.36u 0) r=0
rs1 s1_drive s1 {1k/columns}
cs1 s1 vss {columns*50f}
rs2 s2_drive s2 {1k/columns}
cs2 s2 vss {columns*50f}
.ends column_switches

* row and switch controls of a bench with no rest of the row
.subckt row_controls sel rst_n tx s1 s2 vss
xrow sel rst_n tx vss row_lines
xswitches s1 s2 vss column_switches
.ends row_controls

* logic windows and clock, vss to vddd. each window opens d_shift clocks after its
* ramp passes v_top, so the comparator's delay is spent before edge 0.
* the clock has no RC of its own: a bench whose clock meets transistor pins adds their
* driver there. 200 ohm into 10 fF here would set a time step of picoseconds at every
* edge and slow a line run by more than twice.
.subckt logic_controls clk logic_rst_n reset_window signal_window vss
.param reset_open={1.5u+d_shift*10n} signal_open={3.35u+(signal_head+d_shift)*10n}
vclk clk vss pulse(0 {vddd} 5n 0.2n 0.2n 4.8n 10n)
vrstn rstn_drive vss pwl(0 0 20n 0 20.2n {vddd})
vrw rw_drive vss pwl(0 0 {reset_open} 0 {reset_open+0.2n} {vddd}
+ {reset_open+640n} {vddd} {reset_open+640.2n} 0 17.36u 0) r=0
vsw sw_drive vss pwl(0 0 {signal_open} 0 {signal_open+0.2n} {vddd}
+ {signal_open+11u} {vddd} {signal_open+11.0002u} 0 17.36u 0) r=0
rrstn rstn_drive logic_rst_n 200
crstn logic_rst_n vss 10f
rrw rw_drive reset_window 200
crw reset_window vss 10f
rsw sw_drive signal_window 200
csw signal_window vss 10f
.ends logic_controls

* ramp: idle at v_az, top at v_top, falls lsb_step each 10 ns clock. the signal ramp
* starts signal_head steps above v_top and passes it signal_head clocks later. through a 500 ohm
* buffer a row whose rest is bright reads a dark column 1.1 LSB higher, since the 1280
* comparator inputs load the ramp by their held levels. each edge's buffer is therefore
* 50 ohm, and the line is 3.8 mm of 3 um Metal3 (110 ohm).
.param ramp_buffer_r=50 ramp_line_r=110

.subckt ramp_generator ramp vss v_az=0.8 v_top=0.816 lsb_step=0.485m signal_head=0
.param signal_top={v_top+signal_head*lsb_step}
vramp ramp_drive vss pwl(0 {v_az} 1.450u {v_az} 1.452u {v_top} 1.500u {v_top}
+ 2.140u {v_top-64*lsb_step} 2.300u {v_top-64*lsb_step} 2.302u {signal_top}
+ 3.350u {signal_top} 14.350u {signal_top-1100*lsb_step} 14.550u {signal_top-1100*lsb_step}
+ 14.552u {v_az} 17.36u {v_az}) r=0

* the ramp line runs along the row from a buffer at each array edge, each of
* ramp_buffer_r output resistance, and the columns hang in its middle
rramp_near ramp_drive near_edge {ramp_buffer_r}
rline_near near_edge ramp {ramp_line_r/2}
rline_far ramp far_edge {ramp_line_r/2}
rramp_far ramp_drive far_edge {ramp_buffer_r}
.ends ramp_generator
