* zeflop test: a model library whose tt section holds no FET models, and whose xx section holds a
* line that is neither .param nor .include
.lib tt
.param corner_factor=1
.include continuous/parameters_fet_tt.spice
.include continuous/models_diodes.spice
.endl tt
.lib xx
.param corner_factor=1
.option scale=1e-6
.endl xx
