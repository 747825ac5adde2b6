[[ring]
cell = "vref_nmirror"
tie  = "substrate"
