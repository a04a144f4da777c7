# CHARM make targets

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
WAKEUP := build/wakeup

.PHONY: all wakeup test pytest signoff lock clean headroom

all: wakeup

# the macro waking up at typical, 1.2 V setting, with its plot
wakeup:
	signoff sim signoff/charm.toml enable --corner tt --samples 0 --out $(WAKEUP)
	$(PYTHON) -m charm.plot_wakeup $(WAKEUP)/spec/enable/tt/wave_v1p2.txt doc/wakeup.png \
		--title "CHARM wake-up, 1.2 V setting, tt, 27 C, 3.3 V (schematic)"

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; the last line of each is its verdict
signoff:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

# saturation margins of the mirror, cascode and EA output devices, schematic
HEADROOM := build/records/headroom
headroom:
	signoff sim bench/records.toml headroom --corner slow_cold,fast_hot --schematic --samples 0 --out $(HEADROOM)
	{ echo "# Saturation margins"; echo; \
	  echo "Made by \`make headroom\` at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- ip bench || echo ' with uncommitted changes'), from \`signoff sim bench/records.toml headroom --corner slow_cold,fast_hot --schematic --samples 0\`. The 1.2 V setting, nominal sample. A margin is VDS less VDSAT as the kit's BSIM4 reports them."; echo; \
	  $(PYTHON) -m charm.headroom slow_cold=$(HEADROOM)/spec/headroom/slow_cold/headroom.txt \
		fast_hot=$(HEADROOM)/spec/headroom/fast_hot/headroom.txt; } > runs/headroom.md.new
	mv runs/headroom.md.new runs/headroom.md

# copy of the locked limits, for the lock's owner to refresh
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
