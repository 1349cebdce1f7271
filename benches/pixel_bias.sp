* pixel bias references: column load master and reset drain

.subckt pixel_bias vdda vbload vrd vss

* 2.5 uA reference with 100 Mohm output resistance into the 1:1 master
ireference vdda master 2.5u
rreference vdda master 100meg
xmaster master master vss vss sg13_hv_nmos w=2u l=4u ng=1

* bias line along the row of columns, decoupled at the array edge
rbias_line master vbload 10k
cbias_line vbload vss 10p

* reset drain 0.6 V under vdda, as the pixel reset regulator sets it
vreset_drain drain_set vss {vdd-0.6}
rreset_drain drain_set vrd 200
creset_drain vrd vss 20p
.ends pixel_bias
