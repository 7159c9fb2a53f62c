* model library for the reader tests, two process sections

.lib typical
.param process_factor=1
.include "parameters.spice"
.include devices.spice
.lib "corners/slow.spice" slow_fets
.endl typical

.lib slow
.param process_factor=1.2
.include "parameters.spice"
.include "devices.spice"
.include "corners/absent.spice"
.endl slow

.lib broken
.include "garbled.spice"
.include "devices.spice"
.endl broken
