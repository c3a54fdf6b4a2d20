# kohstep behavioural model build
.PHONY: model model-records

MODEL_BUILD = build/model

# Compile the Verilog-A model for ngspice
model: $(MODEL_BUILD)/kohstep_lna.osdi

$(MODEL_BUILD)/kohstep_lna.osdi: model/kohstep_lna.va
	@mkdir -p $(MODEL_BUILD)
	openvaf $< -o $@

# Sweep the model at the typical corner and write doc/model_records.md
# The records run as a signoff bench, so the fit sees the same models and the
# same extracted core as the model row.
model-records: model
	signoff sim model/model_records.toml records --corner tt
