* pixel bias of the row: the column load master with its bias line, and the reset drain

* the master is load_ratio column loads in parallel, at one array edge. its 1/gm falls by
* that ratio, so the line settles within tens of ns after the row change lifts 1280 loads
* out of triode at once. its current is shared by the 1280 columns of the row.
.param load_ratio=64 load_line_r=200 load_edge_c=100p

.subckt pixel_bias vdda vbload vrd vss
ireference vdda master {load_ratio*2.5u}
rreference vdda master {100meg/load_ratio}
xmaster master master vss vss sg13_hv_nmos w=2u l=4u ng=1 m={load_ratio}

* bias line along the row, decoupled at both array edges. the columns hang in the middle,
* half the line from each edge. the line is 3.8 mm of 3 um Metal3 at 88 mohm/sq (110 ohm),
* with margin for its vias.
cedge_master master vss {load_edge_c}
rline_master master vbload {load_line_r/2}
rline_far vbload far_edge {load_line_r/2}
cedge_far far_edge vss {load_edge_c}

* reset drain 0.6 V under vdda, as the pixel reset regulator sets it
vreset_drain drain_set vss {vdd-0.6}
rreset_drain drain_set vrd 200
creset_drain vrd vss 20p
.ends pixel_bias
