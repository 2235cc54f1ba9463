* eis_ssf as its Verilog-A model, for a deck that has loaded build/models/ssf.osdi
.model eis_ssf_model eis_ssf_va
.subckt eis_ssf vdd vss in out ibias
Nmodel vdd vss in out ibias eis_ssf_model
.ends
