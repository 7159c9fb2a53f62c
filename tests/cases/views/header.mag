written by cellgen
magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 40 40 120 200
<< labels >>
flabel locali s 60 100 100 140 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
<< properties >>
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string FIXED_BBOX 0 0 460 544
<< end >>
