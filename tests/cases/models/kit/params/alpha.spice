* Process parameters of section alpha.
.param
* oxide
+ tox_nom = 4.148e-09
* comment lines between the continuations, as in the kit's models_global.spice
+ tox_ratio = {tox_nom/4.0e-09} ; against the reference oxide
+ vth_shift = 0.012 ; a corner shift
+ mobility = 1.05

.option scale=1.0u
