* tt_27_3v3, in the form of signoff's command-bench header
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $KIT/continuous/parameters_fet_tt.spice
.include $KIT/continuous/parameters_res_nom.spice
.include $KIT/continuous/parameters_cap_nom.spice
.include $KIT/continuous/models_global.spice
.include $KIT/continuous/models_fet.spice
.include $KIT/continuous/models_bjt.spice
.include $KIT/continuous/models_diodes.spice
.include $KIT/continuous/models_resistors.spice
.include $KIT/continuous/models_capacitors.spice
.include $KIT/corners/tt.spice
.include $KIT/corners/tt/specialized_cells.spice
.include $KIT/rescap/res_typical__cap_typical.spice
.include $KIT/rescap/res_typical__cap_typical__lin.spice
.option seed=1 noopiter
.temp 27
.param vdd=3.3
