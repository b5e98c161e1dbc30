model/loop_params.sv
model/vco_model.sv
model/pump_model.sv
model/dad_model.sv
model/pfd_model.sv
model/mmd_model.sv
model/loop_analog.sv
model/pll_model.sv
