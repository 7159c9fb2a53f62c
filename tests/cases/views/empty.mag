magic
tech sky130A
magscale 1 2
timestamp 0
<< properties >>
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string FIXED_BBOX 0 0 460 544
<< end >>
