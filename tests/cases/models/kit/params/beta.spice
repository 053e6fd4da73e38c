* Process parameters of section beta.
.param
* oxide
+ tox_nom = 4.348e-09
+ tox_ratio = {tox_nom/4.0e-09} ; against the reference oxide
+ vth_shift = 0.045 ; a corner shift
+ mobility = 0.93

.option scale=1.0u
