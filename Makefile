# lumpless-balun-mixer
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := conversion lo_balun isolation compression noise
BLOCKS := $(wildcard benches/blocks/*.toml)

.PHONY: mixer test blocks deps tools

# whole mixer at the typical corner, every bench once
mixer: deps
	signoff sim signoff/mixer.toml $(BENCHES) --corner tt --samples 0

# measurement tests, then every sign-off configuration
test: deps
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# block benches at the four corners, for the design notes
blocks: deps
	@for config in $(BLOCKS); do \
		benches=$$(sed -n 's/^name = "\(.*\)"/\1/p' $$config); \
		echo "== $$config: $$benches"; \
		signoff sim $$config $$benches || exit 1; \
	done

deps: tools
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

tools:
	@for tool in signoff ngspice; do \
		command -v $$tool >/dev/null || { echo "$$tool is not on PATH; it comes with the chip machine" >&2; exit 1; }; \
	done
