* pinned photodiode holding a set signal charge

.subckt photodiode pd vss electrons=0 per_kelvin=0 per_volt=0 columns=1

* a 3 um pixel pins near 1.2 V, well under the transfer channel (2.2 V or more with tx high),
* and holds about 11000 e- in 1.5 fF, 1.5 times the full-scale charge
.param c_well=1.5f v_pin=1.2
.param v_start={v_pin - (electrons + per_volt*(vdd-3.3))*1.602e-19/c_well}

* columns scales every charge and current, so that one instance stands for the
* photodiodes of many columns with the same image
cwell well vss {columns*c_well}

* charge that follows the run's temperature, collected in the first 40 ns of the line.
* temper is known only while the circuit runs, so it can't go into v_start.
bexposure well vss i=(time < 40n) ? {columns*per_kelvin*1.602e-19/40n}*(temper - 27) : 0

* pd starts at the pinning level, which is where the transfer of an empty PD returns it,
* so a dark and a lit pixel start alike and the lit one only has its charge in the well
.ic v(well)={v_start} v(pd)={v_pin}

* electrons move toward the higher potential. The well gives only what it holds, so it stops at
* v_pin once empty, and pd returns whatever falls below the well level, since it has no charge of its own.
bexchange pd well i={columns*0.2u*(v(pd)-v(well))*(v(pd) > v(well) ? max(v_pin-v(well), 0) : 1)}

* hazard: the transfer device's source junction and overlap still store charge on pd. The tx edge
* lifts an empty pd above the channel, which a lit pd can only reach through the subthreshold tail,
* so a lit pixel keeps part of its charge back in the PD (about half of 1400 e- at tt, see readout).
.ends photodiode
