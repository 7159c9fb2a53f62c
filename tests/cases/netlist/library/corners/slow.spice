* sections of a corner file, of which the library names one

.lib slow_fets
.subckt test_pfet d g s b
.param l = 1 w = 1
Mtest_pfet d g s b test_pmos l = {l} w = {w}
.model test_pmos pmos level=54
.ends test_pfet
.endl slow_fets

.lib fast_fets
.subckt test_pfet_fast d g s b
.param l = 1 w = 1
.ends test_pfet_fast
.endl fast_fets
