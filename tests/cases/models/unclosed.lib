* A section with no .endl
.lib tt
.param corner_factor=1
