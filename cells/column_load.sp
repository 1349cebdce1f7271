* column current sink, mirrored 1:1 from the bench master on vbload

.subckt column_load col vbload vss

* L 4 um for output resistance and matching, W sets V_DSAT near 0.25 V so the sink holds down to 0.75 V
xsink col vbload vss vss sg13_hv_nmos w=2u l=4u ng=1
.ends column_load
