* 4T pixel with PMOS hard reset to vrd

.subckt pixel vdda vrd rst_n tx sel pd fd col vss

* reset: L 0.5 um for the full vdda swing. the p+ drain in the n-well on vdda leaks into FD
* at 125 C in proportion to the gate's width, so the width is the kit's minimum.
xreset fd rst_n vrd vdda sg13_hv_pmos w=0.15u l=0.5u ng=1

* transfer: minimum width for low feedthrough, L 0.6 um because FD sits near vdda - 0.6 V.
* FD is a 0.5 x 0.6 um island, whose n+ leakage to the substrate takes back about a sixth
* of the reset drain's. the source keeps the wrapper's own area.
xtransfer fd tx pd vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ps=1.28u ad=0.3p pd=2.2u

* follower: gm about 25 uS at 2.5 uA without loading FD with more gate
xfollower vdda fd follower vss sg13_hv_nmos w=0.8u l=0.6u ng=1

* select: as wide as the follower so its drop stays under 0.1 V
xselect follower sel col vss sg13_hv_nmos w=0.8u l=0.6u ng=1

* wire loads are plain capacitors with the kit's wiring factor cap_cpara, as its cparasitic
* would give, because an instance's m does not reach into a nested cparasitic and a bench
* stands the rest of the row in for one pixel scaled by m.

* fd wire: about 6 um of Metal1 and Metal2 in the 3 um pitch, coupled to the row lines beside it.
* it also holds the tx kick on FD under 0.2 V, which keeps the FD peak 0.3 V below vdda.
cfd_wire fd vss {0.8f*cap_cpara}

* follower source wire, about 2 um
cfollower_wire follower vss {0.15f*cap_cpara}
.ends pixel
