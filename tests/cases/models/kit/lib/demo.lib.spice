* A small model library in the kit's layout: two process sections that share
* their device files and differ in their parameters.

.lib alpha
.param corner_factor=1
.include "../params/alpha.spice"
.include "../devices/devices.spice"
.endl alpha

.lib beta
.param corner_factor=2
.include "../params/beta.spice"
.include "../devices/devices.spice"
.endl beta
