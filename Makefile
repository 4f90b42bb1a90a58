PYTHON ?= python3
PYTHON_EXE ?= python3
CORNER ?= tt

.PHONY: all model loop loop-full loop-step swaps tuning amplifier pytest signoff test clean

all: model layout

model: build/model/oscillator.osdi build/model/filter.osdi

build/model/%.osdi: model/%.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

loop: model
	signoff sim signoff/nunta.toml loop --corner $(CORNER)

tuning amplifier:
	signoff sim signoff/nunta.toml $@ --corner $(CORNER)

.PHONY: monitor
monitor:
	signoff sim signoff/nunta.toml monitor --corner $(CORNER)

.PHONY: amplifier-cell
amplifier-cell:
	signoff sim benches/ta_cell.toml amplifier_cell --corner slow

loop-full: model
	signoff sim benches/long.toml loop_full --corner tt

loop-step: model
	signoff sim benches/long.toml cycles --corner tt
	signoff sim benches/long.toml cycles_half_step --corner tt
	signoff sim benches/long.toml settling --corner tt
	signoff sim benches/long.toml settling_half_step --corner tt

swaps: model
	for stage in 0 1 2 3 4 5 6 7 8; do signoff sim benches/long.toml swap$$stage --corner tt || exit 1; done

.PHONY: logic lint-logic

logic:
	$(PYTHON) benches/logic.py

# read_slang is built into yosys; a latch or any warning but abc's note on a purely combinational network fails
lint-logic:
	mkdir -p build/logic
	yosys -q -l build/logic/lint.log -p 'read_slang rtl/*.sv --top nunta_logic; synth -top nunta_logic; check -assert; select -assert-none t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$_DLATCH_* t:$$_DLATCHSR_*'
	@! grep -i "warning:" build/logic/lint.log | grep -v "ABC: Warning: The network is combinational"

.PHONY: model-params model-bench

# the logic bench's tt loop parameters, fitted on the corner's transistors
model-params:
	signoff sim model/params/fit.toml fit --corner tt
	cp build/signoff/model-params.sim.fit/spec/fit/tt/fit.params model/params/tt.params

model-bench: model
	signoff sim model/params/fit.toml model --corner $(CORNER)

.PHONY: phase-step

# the model's phase step at tt against the transistor settling run kept in tests/cases
phase-step:
	$(PYTHON) model/behaviour.py tests/cases/behaviour_tt.params --band 9 --code 36 --ratio 20 --initial-error 1e-9 \
		--stop 1.5e-6 --folder build/behaviour/tt --transistor tests/cases/behaviour_transistor_tt.txt

.PHONY: noise-plot

# the jitter estimate at tt on the fitted parameters, at the band and code of the model bench's cold start at N = 20
noise-plot:
	mkdir -p build/noise
	printf 'include = "signoff/nunta.toml"\nname = "noise-plot"\n\n[[bench]]\nname = "noise"\ncommand = "python3 model/noise.py --params model/params/tt.params --band 9 --code 35 --plot doc/phase_noise.png"\ncell = ["vco", "divider", "outbuf", "bias", "pump", "filter"]\n' > build/noise/plot.toml
	signoff sim build/noise/plot.toml noise --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

.PHONY: layout
layout: build/layout/ta.gds build/layout/ta_merged.spice

build/layout/ta.gds: layout/ta.py layout/draw.py $(wildcard layout/ta_*.py)
	$(PYTHON_EXE) layout/ta.py $@

# Magic's extraction of the drawn amplifier with its parallel fingers merged,
# the netlist that signoff/ta.toml simulates; it appears only once the three
# loads of each switch polarity agree
build/layout/ta_merged.spice: build/layout/ta.gds layout/merge.py layout/loads.py layout/extract.toml
	signoff extract layout/extract.toml ta
	$(PYTHON) layout/merge.py build/extracted/ta.spice $@.new
	$(PYTHON) layout/loads.py $@.new
	mv $@.new $@

# the layout plot in doc/, rendered from the built GDS
.PHONY: layout-plot
layout-plot: build/layout/ta.gds
	$(PYTHON_EXE) layout/plot.py $< doc/ta_layout.png 1400

# The two configurations run side by side on the machine's 8 cores: the drawn
# amplifier's on 2 and the PLL's on 6 (doc/notes/ci.md). Each one's wall time is
# written to build/wall_NAME.txt for .ci/run.
signoff: all
	@mkdir -p build
	@rm -f build/wall_ta.txt build/wall_nunta.txt
	@start=$$(date +%s); \
	( signoff run -j 2 signoff/ta.toml > build/signoff_ta.log 2>&1; status=$$?; \
	  echo "signoff/ta.toml $$(( $$(date +%s) - start )) s" > build/wall_ta.txt; exit $$status ) & drawn_run=$$!; \
	signoff run -j 6 signoff/nunta.toml; whole=$$?; \
	echo "signoff/nunta.toml $$(( $$(date +%s) - start )) s" > build/wall_nunta.txt; \
	wait $$drawn_run; drawn=$$?; \
	cat build/signoff_ta.log; \
	test $$whole -eq 0 && test $$drawn -eq 0

test: pytest lint-logic signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
