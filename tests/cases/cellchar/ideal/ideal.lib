* ideal elements need no device models; the section exists because every deck loads one
.lib tt
.endl tt
