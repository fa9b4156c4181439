* A section closed under another name
.lib tt
.param corner_factor=1
.endl ss
