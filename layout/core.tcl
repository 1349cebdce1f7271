# column core of boncolumn, drawn from the kit's device generators
# coordinates are in um, and a device is placed by the centre of its active area

drc off
snap internal
units microns
load core -silent

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc cut {level x y} {
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pad {metal x y {half 0.15}} {
    rect metal$metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# cuts from metal lower up to metal upper, with pads on the metals between
proc vias {x y lower upper {half 0.15}} {
    for {set level $lower} {$level < $upper} {incr level} {
        cut $level $x $y
        pad [expr {$level + 1}] $x $y $half
    }
}

proc tap {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
}

proc place {name generator x y parameters} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$parameters
    set definition [instance list celldef $name]
    select cell $name
    delete
    box position $x $y
    select cell [getcell $definition child 0 0]
    identify $name
}

# a transistor with its gate contact on one side only is generated 0.095 um off the
# centre of its active area, so it is moved back before placing
proc device {name type x y args} {
    set parameters [dict merge {nf 1 topc 1 botc 1 viasrc 0 viadrn 0 viagate 0} $args]
    set shift 0.0
    if {[dict get $parameters topc] && ![dict get $parameters botc]} {set shift 0.095}
    if {[dict get $parameters botc] && ![dict get $parameters topc]} {set shift -0.095}
    place $name $type $x [expr {$y + $shift}] $parameters
}

proc port_label {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc net_label {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
}

# holding capacitor, bottom plate 0.4 to 11.6 by 0 to 17.7
place xhold cap_cmim 6.0 8.85 {w 10 l 16.5}

# rails across the slice, under the bottom plate
set rails {vssg -0.35 0.05 vss 0.30 0.70 vddg 0.95 1.25 vbgain 1.50 1.80 ramp 2.05 2.35
           vbtail 2.60 2.90 s2 3.15 3.45 s1 3.70 4.00 vdda 4.25 4.65}
foreach {name bottom top} $rails {
    rect metal2 0 $bottom 12 $top
    port_label $name metal2 0 $bottom 0.3 $top
}

# gain stage
device xsource sg13_lv_pmos 2.8 6.0 w 0.5 l 1.0 topc 0
device xinput sg13_hv_nmos 7.0 6.0 w 1.0 l 2.0 botc 0
rect nwell 0.9 5.3 3.95 6.7
tap nsd nsc 1.15 5.7 1.45 6.3
rect metal1 1.17 5.9 2.24 6.1
rect metal1 1.15 0.95 1.45 5.72
cut 1 1.3 1.1
rect metal1 2.65 1.5 2.95 5.61
cut 1 2.8 1.65
rect metal1 3.36 5.9 5.94 6.1
rect metal1 4.45 -0.35 4.75 6.1
port_label cmp metal1 4.45 -0.35 4.75 -0.15
tap hvpsd hvpsc 8.95 5.6 9.25 6.4
rect metal1 8.95 5.9 9.84 6.1
rect metal1 8.95 0.3 9.25 5.62
cut 1 9.1 0.5

# the input's source drops to vssg apart from the substrate tap, which stays on vss
rect metal1 8.04 -0.35 8.34 5.62
cut 1 8.19 -0.15

# inverter for the dummy's gate, nmos beside the gain stage and pmos in the tail's well
device xinv_n sg13_hv_nmos 10.2 6.0 w 0.3 l 0.6 botc 0
rect metal1 10.56 5.7 10.82 6.08
vias 10.69 5.85 1 3
rect metal2 10.44 5.7 10.94 6.0
rect metal1 9.92 6.29 10.48 6.6
cut 1 10.2 6.45
rect metal2 10.05 6.3 11.6 6.6
cut 2 11.45 6.45

# mirror load, both devices drawn the same way round
device xdiode sg13_hv_nmos 3.39 8.45 w 1.0 l 4.0 botc 0
device xmirror sg13_hv_nmos 8.61 8.45 w 1.0 l 4.0 botc 0
rect metal1 1.41 9.09 10.59 9.25
rect metal1 1.07 8.7 1.5 9.25
rect metal1 6.29 6.64 6.55 8.88
vias 6.42 8.7 1 3
rect metal2 6.27 8.55 6.57 9.05
rect metal2 0.15 8.04 10.95 8.34
cut 1 5.58 8.19
cut 1 10.8 8.19
cut 2 0.3 8.19
rect metal1 2.3 8.95 2.6 9.25
vias 2.45 9.1 1 3
rect metal2 2.3 8.95 2.6 9.45

# tail source and the inverter's pmos, well on vdda
device xtail sg13_hv_pmos 4.0 11.4 w 2.0 l 4.0 topc 0
device xinv_p sg13_hv_pmos 8.8 11.4 w 0.3 l 0.5 botc 0
rect nwell 1.04 9.78 10.01 13.02
tap hvnsd hvnsc 6.7 10.9 7.75 11.9
rect metal1 6.06 11.32 8.49 11.48
vias 7.15 11.4 1 3
rect metal2 7.0 11.15 7.3 11.65
vias 1.81 11.4 1 3
rect metal2 1.66 11.15 1.96 11.65
rect metal1 2.95 9.95 3.25 10.26
vias 3.1 10.1 1 3
rect metal2 2.95 9.85 3.25 10.35
rect metal1 9.11 11.1 9.37 11.48
cut 1 9.24 11.25
rect metal2 9.09 11.1 10.84 11.4
cut 2 10.69 11.25
rect metal1 8.57 11.69 9.03 12.0
cut 1 8.8 11.85
rect metal2 8.65 11.7 11.6 12.0
cut 2 11.45 11.85

# input pair as dummy A B B A dummy on one diffusion. the ramp gates are contacted
# on the side away from the via stack.
set finger 0
foreach role {dummy ramp held held ramp dummy} {
    set x [expr {4.15 + 0.98 * $finger}]
    if {$role eq "held"} {
        device xpair$finger sg13_hv_pmos $x 16.0 w 1.0 l 0.6 botc 0
    } else {
        device xpair$finger sg13_hv_pmos $x 16.0 w 1.0 l 0.6 topc 0
    }
    incr finger
}
# the pair's well joins the tail's, so both sit on vdda
rect nwell 2.13 14.88 10.97 17.12
rect nwell 2.13 12.5 10.01 15.5
tap hvnsd hvnsc 2.75 15.55 3.05 16.45
tap hvnsd hvnsc 10.05 15.55 10.35 16.45

# pair dummies tie gate, drain and source to the diode side
rect metal1 3.53 15.2 4.43 15.36
rect metal1 3.53 15.2 3.79 15.57
rect metal1 8.77 15.2 9.67 15.36
rect metal1 9.41 15.2 9.67 15.57
foreach x {3.66 4.64 8.56 9.54} {
    cut 1 $x 15.74
}
rect metal2 2.3 15.59 4.79 15.89
rect metal2 8.41 15.59 9.69 15.89
vias 2.45 15.74 2 4 0.2
vias 9.54 15.74 2 4 0.2
rect metal4 2.3 15.59 9.69 15.89
rect metal3 2.3 8.95 2.6 15.89

# common source
foreach x {5.62 7.58} {
    cut 1 $x 16.26
}
rect metal2 1.66 16.11 10.35 16.41
cut 2 1.81 16.26
rect metal3 1.66 11.25 1.96 16.41

# ramp gates
rect metal1 4.85 15.05 5.41 15.36
rect metal1 7.79 15.05 8.35 15.36
cut 1 5.13 15.2
cut 1 8.07 15.2
rect metal2 3.5 15.05 8.22 15.35
cut 2 3.65 15.2
rect metal3 3.5 2.05 3.8 15.35
cut 2 3.65 2.2

# out to the pair, mirror, gain stage and s2
vias 6.6 15.74 1 3
rect metal2 6.35 15.59 6.85 15.89
rect metal3 6.27 8.55 6.75 15.89
rect metal3 6.27 14.45 10.3 14.75
rect metal3 10.0 14.45 10.3 18.6

# held node from the pair's gates up the via stack beside the capacitor
rect metal1 5.83 16.64 7.37 16.8
rect metal1 6.4 16.64 6.8 18.65
vias 6.6 18.45 1 5 0.2
rect metal5 6.2 18.05 7.0 18.85
rect via5 6.29 18.14 6.91 18.76
rect metal6 5.78 16.5 7.42 19.27

# auto-zero switch and its dummy next to the stack
device xdummy sg13_hv_nmos 8.0 18.45 w 0.3 l 0.6 botc 0
device xs2 sg13_hv_nmos 9.6 18.45 w 0.45 l 0.6 botc 0
rect metal1 6.4 18.37 7.64 18.53
rect metal1 7.38 17.95 7.64 18.53
rect metal1 8.36 17.95 8.62 18.37
rect metal1 8.98 17.95 9.24 18.37
rect metal1 6.4 17.95 9.24 18.11
rect metal1 9.96 18.15 10.22 18.605
vias 10.09 18.45 1 3
rect metal2 9.94 18.2 10.24 18.7
rect metal1 7.85 18.74 8.15 19.4
cut 1 8.0 19.25
rect metal2 7.85 19.1 10.84 19.4
cut 2 10.69 19.25
rect metal3 10.54 5.7 10.84 19.4
rect metal1 9.45 18.815 9.75 19.95
cut 1 9.6 19.8
rect metal2 9.45 19.65 11.6 19.95
cut 2 11.45 19.8
rect metal3 11.3 3.15 11.6 19.95
cut 2 11.45 3.3

# sampling switch. via4 may not land within 0.81 um of the MIM, so the bottom plate's
# metal5 is extended out to s1's source.
device xs1 sg13_hv_nmos 2.4 18.45 w 1.0 l 0.6 botc 0
vias 2.89 18.45 1 5 0.2
rect metal5 0.4 17.7 3.4 19.0
vias 1.91 18.45 1 3
rect metal2 1.76 18.2 2.06 18.7
rect metal3 1.76 18.3 2.06 20.45
port_label col metal3 1.76 20.15 2.06 20.45
rect metal1 2.25 19.09 2.55 19.5
cut 1 2.4 19.35
rect metal2 0.7 19.2 2.55 19.5
cut 2 0.85 19.35
rect metal3 0.7 3.7 1.0 19.5
cut 2 0.85 3.85
tap hvpsd hvpsc 1.05 18.05 1.35 18.85
rect metal1 0.15 18.3 1.33 18.6
vias 0.3 18.45 1 3
rect metal2 0.15 18.2 0.45 18.7
rect metal3 0.15 0.35 0.45 18.6
cut 2 0.3 0.5

# bias and supply drops from the rails
rect metal3 2.95 2.6 3.25 10.25
cut 2 3.1 2.75
rect metal3 7.0 4.3 7.3 11.55
cut 2 7.15 4.45

# TopMetal2 shield on vss over the holding capacitor. it keeps 1.0 um from the slice's
# sides, half the TopMetal2 space, so the shields of neighbouring slices never join.
rect metal7 1.0 0 11.0 20.45

# shield tie, from s1's tap above the bottom plate
rect metal3 0.15 18.6 0.45 19.81
cut 3 0.3 19.61
rect metal4 0.15 19.41 2.15 19.81
cut 4 1.95 19.61
rect via5 1.64 19.3 2.26 19.92
rect via6 1.0 18.55 2.9 20.45

# inner nets that benches set and probe by name
net_label top metal1 6.4 17.0 6.8 17.4
net_label bottom metal5 0.6 17.9 1.2 18.8
net_label out metal3 7.0 14.45 7.6 14.75

select top cell
file mkdir build/layout
gds write build/layout/core.gds
quit -noprompt
