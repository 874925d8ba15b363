* a made-up model library in the layout of the kit's combined file
.lib tt
.param corner_switch=1
.include "sub/parameters.spice"
.include "sub/devices.spice"
.endl tt

.lib ss
.param corner_switch=2
.include "sub/devices.spice"
.endl ss
