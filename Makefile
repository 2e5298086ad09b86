# lumpless-balun-mixer
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := conversion conversion_mismatch lo_balun lo_balun_mismatch isolation compression noise power_down wake model
BLOCKS := $(filter-out %/crossings.toml %/mixer.toml %/lo_budget.toml,$(wildcard benches/blocks/*.toml))
CROSSINGS := ss_cold_typ,ss_hot_typ,ff_hot_low,ff_cold_high,ff_hot_high

.PHONY: mixer test corners blocks crossings lo-budget layout pictures model-test records model-defaults datasheet noise-breakdown rc-record deps tools

# whole mixer at the typical corner, every bench once
mixer: deps layout
	signoff sim signoff/mixer.toml $(BENCHES) --corner tt --samples 0

# the core layout, then the tests beside the sign-off configurations, one configuration at a time
# JOBS bounds the simulations at once. The CI budget sums each run's own time, which grows
# with the runs beside it: on the 8-core machine an isolation run at tt took 16 to 22 s alone,
# 16 to 27 s with four at once and 33 to 40 s with six.
JOBS ?= 4
test: deps layout
	@mkdir -p build/logs && rm -f build/logs/*.rc
	@( $(PYTHON) -m pytest -q tests; echo $$? > build/logs/pytest.rc ) 2>&1 | sed -u "s/^/pytest: /" & \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config -j $(JOBS)"; \
		( signoff run $$config -j $(JOBS); echo $$? > build/logs/$$name.rc ) 2>&1 | sed -u "s/^/$$name: /"; \
	done; wait
	@status=0; for name in pytest $(notdir $(CONFIGS:.toml=)); do \
		rc=$$(cat build/logs/$$name.rc 2>/dev/null || echo missing); \
		echo "== $$name: exit $$rc"; \
		[ "$$rc" = 0 ] || status=1; \
	done; exit $$status

# rows stated at tt alone, run at every corner without mismatch
corners: deps layout
	signoff sim signoff/mixer.toml compression isolation --corner tt,ss_cold,ss_hot,ff_hot --samples 0

# block benches at the four corners and the crossings
blocks: deps
	@for config in $(BLOCKS); do \
		benches=$$(sed -n 's/^name = "\(.*\)"/\1/p' $$config); \
		echo "== $$config: $$benches"; \
		signoff sim $$config $$benches || exit 1; \
	done

# the whole mixer at the crossings that the sign-off corners leave out
crossings: deps layout
	signoff sim benches/blocks/mixer.toml conversion lo_balun --corner $(CROSSINGS) --samples 0

# LO balance against extra capacitance on each LO net
lo-budget: deps
	signoff sim benches/blocks/lo_budget.toml lo_cap_budget --corner ss_cold,ff_hot --schematic

# the layout of every block from the kit's Magic device generators, written to build/layout
layout: deps
	$(PYTHON) layout/lbm_core.py
	$(PYTHON) layout/lbm_if_buffer.py
	$(PYTHON) layout/lbm_bias.py

# the layout pictures in doc/, the core and the IF buffer beside the bias network
pictures: layout
	$(PYTHON) layout/picture.py build/layout/lbm_core.gds doc/lbm_core_layout.png
	$(PYTHON) layout/picture.py build/layout/lbm_if_buffer.gds build/layout/lbm_bias.gds doc/lbm_buffer_bias_layout.png 1000 400

# datasheet curves on the extracted mixer, then their pictures in doc/datasheet
datasheet: layout
	signoff sim benches/datasheet/datasheet.toml lo_balun gain_band return_loss --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 4 --out build/signoff/datasheet
	signoff sim benches/datasheet/datasheet.toml lo_power --corner tt,ss_hot --samples 0 -j 4 --out build/signoff/datasheet_lo_power
	signoff sim benches/datasheet/datasheet.toml compression --corner tt --samples 0 -j 4 --out build/signoff/datasheet_compression
	$(PYTHON) benches/datasheet/plot.py build/signoff doc/datasheet --commit $$(git describe --always --dirty --abbrev=7)

# output noise by schematic device in the noise bench's two held states, on the extracted core
noise-breakdown: layout
	signoff sim benches/datasheet/datasheet.toml noise_breakdown --corner ss_hot,tt --samples 0 -j 2 --out build/signoff/noise_breakdown
	@for corner in ss_hot tt; do \
		echo "== $$corner"; \
		sed -n '/^group /,/^source_share_pct/p' build/signoff/noise_breakdown/spec/noise_breakdown/$$corner/post.log; \
	done

# LO balance, gain and supply drops of the core extracted with wire resistance and with capacitance
# only, at the two hot corners, written to doc/rc_record.rst. Outside CI: about an hour on two cores.
# A failed run is recorded as failed, so the runs go on past one and the generator's exit tells.
RC_RUNS := build/signoff/rc_record
RC_CORNERS := ss_hot,ff_hot
rc-record: deps layout
	@mkdir -p $(RC_RUNS)
	git describe --always --dirty > $(RC_RUNS)/commit
	-signoff sim benches/rc/rc.toml lo_balun conversion supply_drop --corner $(RC_CORNERS) --samples 0 -j 2 --out $(RC_RUNS)/rc 2>&1 | tee $(RC_RUNS)/rc.log
	-signoff sim signoff/mixer.toml lo_balun conversion --corner $(RC_CORNERS) --samples 0 -j 2 --out $(RC_RUNS)/c 2>&1 | tee $(RC_RUNS)/c.log
	-signoff sim benches/rc/rc.toml supply_drop -D parasitics=c --corner $(RC_CORNERS) --samples 0 -j 2 --out $(RC_RUNS)/c_supply 2>&1 | tee $(RC_RUNS)/c_supply.log
	$(PYTHON) -m lbm_measure.rc_record $(RC_RUNS) --corners $(RC_CORNERS) --out doc/rc_record.rst

deps: tools
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# model records in doc/, from the model bench's parameters at one corner
# PARAMS=tests/cases/model_params_illustrative.json CORNER=none takes a test case instead.
CORNER ?= tt
PARAMS ?=

# the model's self-check and its runner, in Icarus and Verilator
model-test: deps
	$(PYTHON) -m pytest -q tests/test_model.py

# gain curve, output spectrum and their record, run in Icarus
records: deps $(if $(PARAMS),,layout)
ifeq ($(PARAMS),)
	signoff sim signoff/mixer.toml model --corner $(CORNER) --out build/signoff/records
	PYTHONPATH=$(CURDIR) $(PYTHON) model/records.py --params build/signoff/records/spec/model/$(CORNER)/model_params.json --corner $(CORNER)
else
	PYTHONPATH=$(CURDIR) $(PYTHON) model/records.py --params $(PARAMS) --corner $(CORNER)
endif

# the model's defaults from the model bench at tt, on a commit with no uncommitted change
model-defaults: deps layout
	@git diff --quiet HEAD || { echo "commit first: the defaults name the commit of their run" >&2; exit 1; }
	signoff sim signoff/mixer.toml model --corner tt --out build/signoff/defaults
	$(PYTHON) -m lbm_measure.model_defaults build/signoff/defaults/spec/model/tt/model_params.json --corner tt --commit $$(git rev-parse --short=7 HEAD)

tools:
	@for tool in signoff ngspice iverilog verilator; do \
		command -v $$tool >/dev/null || { echo "$$tool is not on PATH; it comes with the chip machine" >&2; exit 1; }; \
	done
