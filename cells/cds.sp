* analog cds: holding capacitor, sampling and auto-zero switches
.subckt cds col top bottom out s1 s2 vdda vss

* holding capacitor, 10u x 16.5u gives 249.6 fF with the perimeter term
xhold top bottom cap_cmim w=10u l=16.5u

* s1 passes 0.75 to 1.85 V with its gate at vdda, ron below 25k at every corner
xs1 col s1 bottom vss sg13_hv_nmos w=1u l=0.6u

* s2 and its dummy on top. the dummy turns on after s2 opens, through the inverter,
* and takes up the channel charge that s2 leaves on top. nearly all of that charge
* goes to top rather than to the preamplifier output, so a half-size dummy is too small.
* 0.45u against 0.3u holds the step on top near -0.6 mV at every corner.
xs2 out s2 top vss sg13_hv_nmos w=0.45u l=0.6u
xdummy top s2_n top vss sg13_hv_nmos w=0.3u l=0.6u
xinv_p s2_n s2 vdda vdda sg13_hv_pmos w=0.3u l=0.5u
xinv_n s2_n s2 vss vss sg13_hv_nmos w=0.3u l=0.6u
.ends cds
