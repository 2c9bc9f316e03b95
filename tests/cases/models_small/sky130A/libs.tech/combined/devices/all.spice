* Stand-in device list
.include "dev_a.spice"
.include "shared.spice"
