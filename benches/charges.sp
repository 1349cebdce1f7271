* photodiode charges of the line benches' images. the photodiode model keeps part of a lit
* pixel's charge back on pd, more at low temperature and supply, so each charge follows both.
* about 680 e- stay back at tt, and each further 1510 e- gives 100 mV on the column, so a
* step of 100 mV / gain takes 680 + 1510 / gain electrons.
.param kept_back=680

* a 100 mV / gain column step. the charge kept back follows temperature and supply
* differently at small charges, so the corrections run linear in 1 / gain between their
* values at 1x and at 8x (fitted to the steps at the three outer corners at 8x).
.param step_electrons={kept_back+1510/gain}
.param step_per_kelvin={-1.666+0.526/gain} step_per_volt={-311-595/gain}

* about 480 mV / gain on the column. the share kept back changes differently at full scale,
* and its corrections run in 1 / gain toward the small step's at 8x.
.param full_electrons={kept_back+7250/gain}
.param full_per_kelvin={-2.143+4.343/gain} full_per_volt={-25.7-2874.3/gain}
