* parameters only, which a netlist could not be
.param vth_shift = 0
+ tox_shift = 0
