* estimated wire loads of the core, for benches that stay on the schematic.
* the drawn core's extraction carries its own, so benches on the core cell leave this out.
.subckt core_wires top bottom out cmp vss

* bottom plate to substrate
xwire_bottom bottom vss cparasitic c=3f

* top plate via stack to the preamplifier gate and s2
xwire_top top vss cparasitic c=1.5f

* preamplifier output to s2 and the gain stage gate
xwire_out out vss cparasitic c=2f

* gain stage output inside the slice
xwire_cmp cmp vss cparasitic c=2f
.ends core_wires
