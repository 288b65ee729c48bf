VENV := $(CURDIR)/.venv
export PATH := $(VENV)/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: setup rtl gds test signoff check modulator crossings clean

setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

rtl: build/rtl/cal_search.vvp

build/rtl/cal_search.vvp: rtl/cal_search.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

gds:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vga_core.py -rd output=build/gds/vga_core.gds

test: setup
	python3 -m pytest -q

modulator: setup rtl
	signoff sim signoff/shuvm.toml top --corner tt
	@cat build/signoff/shuvm.sim.top/spec/top/tt/command.log

signoff: setup rtl gds
	@status=0; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

crossings: setup rtl gds
	signoff run -j 3 crossings/crossings.toml

clean:
	rm -rf build spec
