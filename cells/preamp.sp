* comparator preamplifier
.subckt preamp inp inn out vbtail vdda vss

* tail, 1:1 with the bench master; long l for output resistance
xtail tail vbtail vdda vdda sg13_hv_pmos w=2u l=4u

* input pair, bulk on the common source. the small gate keeps G near 0.96,
* and l=0.6u still gives 42 dB at ff_hot. two fingers each, drawn interdigitated.
xinp diode inp tail tail sg13_hv_pmos w=2u l=0.6u ng=2
xinn out inn tail tail sg13_hv_pmos w=2u l=0.6u ng=2

* mirror load; vgs near 0.84 V at 0.75 uA puts the diode near v_az
xdiode diode diode vss vss sg13_hv_nmos w=1u l=4u
xmirror out diode vss vss sg13_hv_nmos w=1u l=4u
.ends preamp
