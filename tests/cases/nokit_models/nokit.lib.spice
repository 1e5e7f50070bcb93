* a small model library in the kit's layout of sections, for the tests of the model subset
.lib nokit
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include continuous/parameters_nokit.spice

* model files
.include continuous/models_fet.spice
.include "continuous/models_diodes.spice"
.endl nokit

.lib nokit_mm
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.include continuous/parameters_nokit.spice
.include continuous/models_fet.spice
.include continuous/models_diodes.spice
.endl nokit_mm

.lib mc
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=1
.include continuous/parameters_nokit.spice
.include continuous/models_fet.spice
.include continuous/models_diodes.spice
.endl mc

.lib nokit_lost
.param MC_MM_SWITCH=0
.include continuous/parameters_absent.spice
.include continuous/models_fet.spice
.endl nokit_lost

.lib nokit_open
.param MC_MM_SWITCH=0
.include continuous/models_fet.spice
