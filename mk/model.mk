# VERILOG-A MODEL
MODEL_BUILD := build/model
MODEL_OSDI := $(MODEL_BUILD)/citra_tia.osdi
MODEL_CORNERS := typical slow_hot slow_cold fast_cold fast_hot

.PHONY: model spectra

model: $(MODEL_OSDI)

# no old library may stand in for a failed compile
$(MODEL_OSDI): model/citra_tia.va
	mkdir -p $(@D)
	rm -f $@
	openvaf $< -o $@ > $(MODEL_BUILD)/openvaf.log 2>&1 || { cat $(MODEL_BUILD)/openvaf.log; exit 1; }
	test -s $@

# Two-tone spectra of the model at every corner, each with the parameters that the model bench
# fits there; too long for CI
spectra: JOBS = 2
spectra: build
	mkdir -p build/spectra
	$(call record_benches,signoff/citra.toml,model,$(MODEL_CORNERS),,spectra/model)
	$(PYTHON) -m measure.model_spectra build/signoff/spectra/model/spec/model $(MODEL_CORNERS) --out doc/citra_model_spectra.png
