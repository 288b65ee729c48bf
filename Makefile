VENV := $(CURDIR)/.venv
export PATH := $(VENV)/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
DRAWN := $(filter-out layout/plot.py layout/units.py,$(wildcard layout/*.py))

.PHONY: setup rtl gds model model-record logic flow test signoff check modulator settling-carrier crossings clean

setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

rtl: build/rtl/cal_search.vvp

build/rtl/cal_search.vvp: rtl/cal_search.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

model: build/model/shuvm.osdi

build/model/shuvm.osdi: model/shuvm.va
	mkdir -p build/model
	openvaf --target_cpu generic $< -o $@

# rms phase error of the model from 5 to 6.5 GHz at every trim code, on the parameters of a model bench run at tt
model-record: setup model
	signoff sim signoff/shuvm.toml model --corner tt --samples 0 --out build/record/signoff
	python3 model/record.py build/record/signoff/spec/model/tt --name "a make model-record run"

logic: setup
	signoff sim signoff/shuvm.toml logic

flow: setup
	python3 flow/run.py build/flow

gds: $(patsubst layout/%.py,build/gds/%.gds,$(DRAWN))

# a planted fault patches a script in a copy of the tree, which makes the script newer than its gds
build/gds/%.gds: layout/%.py layout/units.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $< -rd output=$@

test: setup
	python3 -m pytest -q

# the nominal chip alone, no mismatch samples
modulator: setup rtl gds
	signoff sim signoff/shuvm.toml top --corner tt --samples 0 --out build/modulator
	@cat build/modulator/spec/top/tt/command.log

# every configuration at once, each into its own log, so that the drawn blocks' short sign-offs add no wall time
signoff: setup rtl gds model
	@mkdir -p build/logs; rm -f build/logs/*.status; \
	for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
		(signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1; \
		 echo $$? > build/logs/$$(basename $$config .toml).status) & \
	done; \
	wait; \
	status=0; \
	for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
		name=$$(basename $$config .toml); \
		cat build/logs/$$name.log; \
		[ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

# the settling bench's changes with the carrier at tt, about half an hour of cpu, recorded in doc/
settling-carrier: setup gds
	signoff sim records/carrier.toml carrier --corner tt --samples 0 --out build/carrier
	python3 doc/carrier_record.py build/carrier/spec/carrier/tt --name "a make settling-carrier run"

crossings: setup rtl gds
	signoff run -j 3 crossings/crossings.toml

clean:
	rm -rf build spec
