PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all model loop loop-full loop-step swaps tuning amplifier pytest signoff test clean

all: model

model: build/model/oscillator.osdi

build/model/oscillator.osdi: model/oscillator.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

loop: model
	signoff sim signoff/nunta.toml loop --corner $(CORNER)

tuning amplifier:
	signoff sim signoff/nunta.toml $@ --corner $(CORNER)

loop-full: model
	signoff sim benches/long.toml loop_full --corner tt

loop-step: model
	signoff sim benches/long.toml cycles --corner tt
	signoff sim benches/long.toml cycles_half_step --corner tt
	signoff sim benches/long.toml settling --corner tt
	signoff sim benches/long.toml settling_half_step --corner tt

swaps: model
	for stage in 0 1 2 3 4 5 6 7 8; do signoff sim benches/long.toml swap$$stage --corner tt || exit 1; done

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: pytest signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
