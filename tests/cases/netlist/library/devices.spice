* one nfet in the kit's form: mult on the .subckt line, the rest in .param lines
.subckt test_nfet d g s b mult=1
+
.param l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0
+ nrd = {0.14/w} sa = 0
+ swx_vth = vth_shift * 2 + 0.01
Mtest_nfet d g s b test_nmos l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps} nf = {nf}
.model test_nmos nmos level=54 version=4.5
.ends test_nfet

.subckt test_varactor a b
cg a b q='1e-15*v(a,b)'
.ends test_varactor
