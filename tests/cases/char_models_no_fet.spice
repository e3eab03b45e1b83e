* Made-up model library: its tt section includes no continuous fet models
.lib tt
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_tt.spice
.include corners/tt.spice
.endl tt
