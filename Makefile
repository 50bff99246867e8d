PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl test convert signoff ci review clean

all: rtl

rtl: build/controller.vvp

build/controller.vvp: rtl/controller.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $<

test:
	$(PYTHON) -m pytest -q tests

# one 1.0 GHz conversion on transistors at tt
convert: rtl
	signoff sim signoff/weatherband.toml wakeup --corner tt

signoff: rtl
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# long block benches, results recorded in doc/review_runs.md
review: rtl
	@for corner in tt ss_cold; do \
	  signoff sim review/weatherband_review.toml arm_sweep --corner $$corner; \
	done
	@for corner in tt ss_cold ff_hot; do \
	  signoff sim review/weatherband_review.toml comparator --corner $$corner; \
	done

ci: test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
