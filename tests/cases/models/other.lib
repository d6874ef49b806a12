* nested library
.lib deep
.param deep=1
.endl deep
