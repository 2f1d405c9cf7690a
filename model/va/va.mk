OPENVAF ?= openvaf
VA_BUILD ?= build/va
VA_SOURCES := $(wildcard model/va/*.va)
VA_MODELS := $(patsubst model/va/%.va,$(VA_BUILD)/%.osdi,$(VA_SOURCES))

.PHONY: va
va: $(VA_MODELS)

$(VA_BUILD)/%.osdi: model/va/%.va
	@mkdir -p $(@D)
	$(OPENVAF) --target_cpu generic -o $@ $<
