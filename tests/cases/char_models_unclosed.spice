* Made-up model library: its tt section has no end
.lib tt
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_tt.spice
.include continuous/models_fet.spice
