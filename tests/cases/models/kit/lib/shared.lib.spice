* Sections the device files reference by name.
.lib common
.param shared_corner = 1
.endl common

.lib other
.param other_only = 1
.endl other
