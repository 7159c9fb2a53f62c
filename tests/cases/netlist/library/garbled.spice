* a subcircuit call whose name follows its parameters, as in one of the kit's legacy aliases
.subckt test_alias d g s b
.param l = 1
xalias d g s b l = {l}
+ test_nfet
.ends test_alias
