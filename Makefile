PYTHON ?= python3
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUT_SCRIPTS := $(wildcard layout/*.py)

.PHONY: all rtl logic layout plots datasheet-plots test convert flow signoff ci review clean $(addprefix review-,$(REVIEW_RUNS))

all: rtl

rtl: build/controller.vvp

build/controller.vvp: rtl/controller.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $<

# the controller's self-checking bench around the model, which fails on any failed check
logic:
	mkdir -p build
	iverilog -g2012 -Wall -o build/logic_tb.vvp rtl/controller.sv model/weatherband.sv benches/logic_tb.sv
	@vvp -n build/logic_tb.vvp +params=tests/cases/logic_params.txt > build/logic.log; status=$$?; \
	  cat build/logic.log; test $$status -eq 0 && grep -qx 'failures = 0' build/logic.log

# one script at a time, because the kit's PCell library writes fixed temporary files
layout:
	mkdir -p build/layout
	@for script in $(LAYOUT_SCRIPTS); do \
	  echo "== $$script"; \
	  KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	    $(PYTHON_EXE) $$script build/layout/$$(basename $$script .py).gds || exit 1; \
	done

# doc/*.png are generated from build/layout, commit them after a layout change
plots: layout
	@for script in $(LAYOUT_SCRIPTS); do \
	  cell=$$(basename $$script .py); \
	  $(PYTHON_EXE) scripts/layout_png.py build/layout/$$cell.gds doc/$$cell.png || exit 1; \
	done

# doc/plot_*.png from the run folders of a signoff run, commit them with the datasheet
SPEC ?= build/signoff/weatherband/spec
RUN ?= $(error name the run, for example RUN="CI run of 1234abc")
datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py $(SPEC) doc "$(RUN)"

test:
	$(PYTHON) -m pytest -q tests

# one 1.0 GHz conversion on transistors at tt
convert: rtl layout
	signoff sim signoff/weatherband.toml wakeup --corner tt

# the controller and its boundary cells through the stock OpenROAD flow on one core
flow:
	flow/run.sh

signoff: rtl layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# long block benches, the crossings of the corners and whole-circuit frames at two of them,
# results recorded in doc/review_runs.md. Four runs of two cores each at a time, and -k so that
# one failing run does not stop the others.
CROSSINGS := ss_hot_low,ff_hot_low,ff_cold,ss_cold_bcs,ff_hot_wcs
REVIEW_SIM := signoff sim review/weatherband_review.toml
CROSSING_BENCHES := stability startup dac_settle decision core_timing core_linearity droop
REVIEW_RUNS := arm_sweep comparator $(CROSSING_BENCHES) mirror_output convert_2ghz convert_250mhz

review: rtl layout
	$(MAKE) --no-print-directory -k -j 4 $(addprefix review-,$(REVIEW_RUNS))

review-arm_sweep:
	$(REVIEW_SIM) arm_sweep --corner tt,ss_cold -j 2 --out build/review/arm_sweep

review-comparator:
	$(REVIEW_SIM) comparator --corner tt,ss_cold,ff_hot -j 2 --out build/review/comparator

$(addprefix review-,$(CROSSING_BENCHES)): review-%:
	$(REVIEW_SIM) $* --corner $(CROSSINGS) -j 2 --out build/review/$*

review-mirror_output:
	signoff sim review/ramp_mirror_review.toml mirror_output --corner $(CROSSINGS) -j 2 \
	  --out build/review/mirror_output

review-convert_2ghz:
	$(REVIEW_SIM) convert_2ghz --corner ss_hot_low -j 1 --out build/review/convert_2ghz

review-convert_250mhz:
	$(REVIEW_SIM) convert_250mhz --corner ss_cold_bcs -j 1 --out build/review/convert_250mhz

ci: test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
