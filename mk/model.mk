# Verilog-A model of the core (OpenVAF), and the long scan on it

MODEL_OSDI := $(BUILD)/dewprobe_core.osdi

.PHONY: model model-scan model-test
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/dewprobe_core.va
	@mkdir -p $(BUILD)
	openvaf $< -o $@

model-test:
	tclsh tests/model.test

# 64 reads on the model at tt, outside CI; the buffer's extraction comes from signoff
model-scan: all
	signoff extract signoff/dewprobe_buffer.toml
	tclsh benches/model_scan.tcl
