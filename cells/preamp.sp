* comparator preamplifier
.subckt preamp inp inn out vbtail vdda vss

* tail, 1:1 with the bench master; long l for output resistance
xtail tail vbtail vdda vdda sg13_hv_pmos w=2u l=4u

* input pair. the small gate keeps G near 0.96, and l=0.6u still gives 42 dB at ff_hot.
* two fingers each, drawn interdigitated. the bulk is on vdda, not the common source:
* the body effect lifts v_sg by about 0.4 V, so the pair keeps its drain voltage and
* gain when the inputs fall 0.53 V below v_az, and the crossing delay stays linear in level.
xinp diode inp tail vdda sg13_hv_pmos w=2u l=0.6u ng=2
xinn out inn tail vdda sg13_hv_pmos w=2u l=0.6u ng=2

* mirror load; vgs near 0.84 V at 0.75 uA puts the diode near v_az
xdiode diode diode vss vss sg13_hv_nmos w=1u l=4u
xmirror out diode vss vss sg13_hv_nmos w=1u l=4u
.ends preamp
