model/ppf_network.sv
model/ppf_measure.sv
model/ppf_stage.sv
model/ppf_switch.sv
model/ppf_mux.sv
model/ppf_solver.sv
model/ppf_model.sv
