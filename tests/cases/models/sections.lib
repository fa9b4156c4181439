* Two corner sections, one in capitals, and a reference to another library's section
.lib tt
.param corner_factor=1
.endl tt

.LIB ss
.param corner_factor=2
.ENDL

.lib "other.lib" ff
