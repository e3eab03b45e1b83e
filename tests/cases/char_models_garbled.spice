* Made-up model library: its tt section holds a line that is neither a parameter nor an include
.lib tt
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_tt.spice
.include continuous/models_fet.spice
.model stray nmos level=1
.endl tt
