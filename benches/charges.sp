* photodiode charges of the line benches' images. the photodiode model keeps part of a lit
* pixel's charge back on pd, more at low temperature and supply, so each charge follows both.

* a 100 mV column step
.param step_electrons=2190 step_per_kelvin=-1.14 step_per_volt=-906

* about 480 mV on the column. the share kept back changes differently at full scale.
.param full_electrons=7930 full_per_kelvin=2.2 full_per_volt=-2900
