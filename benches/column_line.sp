* 2.9 mm column line with its 959 unselected pixels

.subckt column_line top bottom vdda vrd vss

* wire R: Metal2 at 0.3 um and 88 mohm/sq over 2.9 mm is 850 ohm, 212 ohm a section.
* wire C: 0.36 fF/um, since the line runs at minimum space between two lines and under the
* row lines that cross it every 3 um, 260 fF a section
* four T sections, the selected pixel at the far end (top)
rwire1a top mid1 106
rwire1b mid1 join1 106
rwire2a join1 mid2 106
rwire2b mid2 join2 106
rwire3a join2 mid3 106
rwire3b mid3 join3 106
rwire4a join3 mid4 106
rwire4b mid4 bottom 106
* plain capacitors with the kit's wiring factor, so that m scales them in the rest of the row
cwire1 mid1 vss {260f*cap_cpara}
cwire2 mid2 vss {260f*cap_cpara}
cwire3 mid3 vss {260f*cap_cpara}
cwire4 mid4 vss {260f*cap_cpara}

* off select devices, 240 pixels a section of w 0.8 um each (239 in the last).
* their sources sit on unselected followers whose FD holds the reset level.
xselect1 idle1 vss mid1 vss sg13_hv_nmos w=192u l=0.6u ng=1
xselect2 idle2 vss mid2 vss sg13_hv_nmos w=192u l=0.6u ng=1
xselect3 idle3 vss mid3 vss sg13_hv_nmos w=192u l=0.6u ng=1
xselect4 idle4 vss mid4 vss sg13_hv_nmos w=191.2u l=0.6u ng=1
xfollower1 vdda vrd idle1 vss sg13_hv_nmos w=192u l=0.6u ng=1
xfollower2 vdda vrd idle2 vss sg13_hv_nmos w=192u l=0.6u ng=1
xfollower3 vdda vrd idle3 vss sg13_hv_nmos w=192u l=0.6u ng=1
xfollower4 vdda vrd idle4 vss sg13_hv_nmos w=191.2u l=0.6u ng=1
.ends column_line
