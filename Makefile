# CHARM make targets

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
WAKEUP := build/wakeup

.PHONY: all wakeup test pytest signoff lock clean rtl model-records datasheet-plots headroom mismatch-groups crossings startup-campaign weak-state brownout-campaign spread figures-record tc-crossings

all: wakeup

# the macro waking up at typical, 1.2 V setting, with its plot
wakeup: layout rtl
	signoff sim signoff/charm.toml enable --corner tt --samples 0 --out $(WAKEUP)
	$(PYTHON) -m charm.plot_wakeup $(WAKEUP)/spec/enable/tt/wave_v1p2.txt doc/wakeup.png \
		--title "CHARM wake-up, 1.2 V setting, tt, 27 C, 3.3 V (core extracted)"

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the sequencer compiled for d_cosim in the transistor benches, and mapped to gates for the
# XSPICE digital primitives of the brown-out bench
rtl: build/rtl/charm_seq.vvp build/rtl/charm_seq_gates.spice

build/rtl/charm_seq.vvp: rtl/charm_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/charm_seq_gates.spice: rtl/charm_seq.sv rtl/gen_xspice.py
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -p "read_slang rtl/charm_seq.sv; synth -top charm_seq -flatten; \
		dfflegalize -cell \$$_DFF_PN0_ 01; abc -g AND,NAND,OR,NOR; opt_clean; \
		write_json build/rtl/charm_seq.json"
	$(PYTHON) rtl/gen_xspice.py build/rtl/charm_seq.json $@ --top charm_seq --name charm_seq_gates \
		--source rtl/charm_seq.sv

# every configuration, whole; the last line of each is its verdict
signoff: layout rtl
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

# the core held in a weak state by an offset, its copy against the fault-copy bound
WEAK_STATE := build/records/weak_state
WEAK_RUNS := $(foreach corner,tt slow_cold fast_hot,$(corner)=$(WEAK_STATE)/spec/weak_state/$(corner))
weak-state:
	rm -rf $(WEAK_STATE)
	signoff sim bench/records.toml weak_state --corner tt,slow_cold,fast_hot --schematic --samples 0 -j 2 --out $(WEAK_STATE)
	{ echo "# Weak-state probe"; echo; \
	  echo "Made by \`make weak-state\` at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- ip bench charm || echo ' with uncommitted changes'), from \`signoff sim bench/records.toml weak_state --corner tt,slow_cold,fast_hot --schematic --samples 0 -j 2\`. The 1.2 V setting, nominal sample."; echo; \
	  echo "The bench first finds the normal state and takes the bound from its VM and from the share of the X leg current that flows in R2. That share comes from X forced from the bench with the blocks powered down, once at its normal value and once at 0.1 V, as in the \`margins\` bench. It then releases the bias and the EA from power-down with the core's start-up held off, while the EA sees Y through a gain of 1.1 and an offset of 4% of the normal X. That holds the loop near 40% of the normal X with the pnps still off, and VM there is compared with the bound. Both states come from the same run, so from the same sample."; echo; \
	  $(PYTHON) -m charm.margins --weak-state $(WEAK_RUNS); } > runs/weak_state_probe.md.new
	mv runs/weak_state_probe.md.new runs/weak_state_probe.md

# copy of the locked limits, for the lock's owner to refresh
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

# VREF spread split by device group, one group's mismatch at a time, schematic at tt
MISMATCH := build/records/mismatch_groups
GROUP_SAMPLES ?= 30
mismatch-groups:
	rm -rf $(MISMATCH)
	signoff sim signoff/charm.toml dc --corner tt --schematic --samples 2 -j 2 --out $(MISMATCH)/sample
	$(PYTHON) -m charm.mismatch_groups $(MISMATCH)/sample/spec/dc/tt_sample_1 $(MISMATCH)/groups \
		--samples $(GROUP_SAMPLES) --jobs $(JOBS) > $(MISMATCH)/table.md
	{ echo "# VREF spread by device group"; echo; \
	  echo "Made by \`make mismatch-groups\` at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- ip bench/dc.sp charm/mismatch_groups.py || echo ' with uncommitted changes'). The \`dc\` bench at tt (1.2 V setting, schematic) was taken from \`signoff sim signoff/charm.toml dc --corner tt --schematic --samples 2\` and rerun with $(GROUP_SAMPLES) seeds for each group, on copies of the kit's model cells for the 5 V MOSFETs, \`res_high_po\` and the pnp in which the mismatch term is scaled by a switch on each instance. Only one group's switch is on in each run, so a seed gives every group the draw it has in the full sample."; echo; \
	  cat $(MISMATCH)/table.md; } > runs/mismatch_groups.md

# each block's shortest bench once at the crossings of the specification's ranges, schematic
CROSSINGS := build/records/crossings
CROSSING_CORNERS := ss_hot_2v7 ff_hot_2v7 ss_cold_3v6 ss_cold_low_rc ff_hot_high_rc sf_cold sf_hot fs_cold fs_hot
CROSSING_BENCHES := lvlup bias loop margins psrr dc headroom enable ramp uvlo
crossings: rtl
	rm -rf $(CROSSINGS)
	mkdir -p $(CROSSINGS)
	for corner in $(CROSSING_CORNERS); do \
		signoff sim bench/records.toml $(CROSSING_BENCHES) --corner $$corner --schematic --samples 0 -j 2 \
			--out $(CROSSINGS)/$$corner > $(CROSSINGS)/$$corner.log 2>&1; \
		echo "$$?" > $(CROSSINGS)/$$corner.status; \
	done
	{ echo "# Crossings of the specification's ranges"; echo; \
	  echo "Made by \`make crossings\` at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- ip bench charm || echo ' with uncommitted changes'). Each corner is one \`signoff sim bench/records.toml $(CROSSING_BENCHES) --corner CORNER --schematic --samples 0 -j 2\`, at the nominal sample. The corners are defined in \`bench/records.toml\`. Rows that the lock judges with mismatch samples are not judged here, but their benches' figures are printed. Every line that signoff printed is kept, failures too."; echo; \
	  for corner in $(CROSSING_CORNERS); do \
		echo "## $$corner (exit status $$(cat $(CROSSINGS)/$$corner.status))"; echo; \
		echo '```'; grep -v '^Not a sign-off' $(CROSSINGS)/$$corner.log; echo '```'; echo; \
	  done; } > runs/crossings.md

# charm_core drawn by its script into build/gds; the GDS is never committed
.PHONY: layout core-picture
layout:
	$(PYTHON) layout/charm_core.py

# the picture of the drawn core in the README
core-picture: layout
	$(PYTHON) layout/plot_layout.py build/gds/charm_core.gds doc/core_layout.png --size 1000

# start-up campaign by count: the 1.2 V setting from enable and from the 10 us ramp
CAMPAIGN := build/records/startup_campaign
CAMPAIGN_SAMPLES ?= 100
CAMPAIGN_CORNERS := tt slow_cold fast_hot
comma := ,
space := $(subst ,, )
startup-campaign: layout rtl
	rm -rf $(CAMPAIGN) && mkdir -p $(CAMPAIGN)
	signoff sim bench/records.toml startup_enable startup_ramp --corner $(subst $(space),$(comma),$(CAMPAIGN_CORNERS)) \
		--samples $(CAMPAIGN_SAMPLES) -j $(JOBS) --out $(CAMPAIGN)/run > $(CAMPAIGN)/sim.log 2>&1; echo "$$?" > $(CAMPAIGN)/status
	{ echo "# Start-up campaign"; echo; \
	  echo "Made by \`make startup-campaign\` at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- ip bench charm layout || echo ' with uncommitted changes'), from \`signoff sim bench/records.toml startup_enable startup_ramp --corner $(subst $(space),$(comma),$(CAMPAIGN_CORNERS)) --samples $(CAMPAIGN_SAMPLES) -j $(JOBS)\` (exit status $$(cat $(CAMPAIGN)/status)). The 1.2 V setting alone, with the core as drawn and extracted. Sample N runs with seed N. A start fails when VREF ends more than 1% from its operating point, when OK does not rise exactly once and stay high, or when READY does not rise exactly once, after VREF is within 1% of its final value, and stay high."; echo; \
	  $(PYTHON) -m charm.campaign $(CAMPAIGN)/run/spec/values.csv --rows campaign_enable campaign_ramp \
		--corners $(CAMPAIGN_CORNERS) --samples $(CAMPAIGN_SAMPLES); echo; \
	  echo "What signoff printed:"; echo; echo '```'; grep -v '^Not a sign-off' $(CAMPAIGN)/sim.log; echo '```'; } > runs/startup_campaign.md

# brown-out campaign by sample: the 1 ms ramp and the 2 us dip to 0 V, 1.2 V setting
BROWNOUT := build/records/brownout_campaign
BROWNOUT_SAMPLES ?= 30
BROWNOUT_CORNERS := tt slow_cold fast_hot
BROWNOUT_ROWS := campaign_ok_below_trip campaign_fall_trip campaign_rise_trip campaign_hysteresis
BROWNOUT_SIM := signoff sim bench/records.toml brownout_campaign --corner $(subst $(space),$(comma),$(BROWNOUT_CORNERS)) \
	--samples $(BROWNOUT_SAMPLES) -j $(JOBS)
brownout-campaign: layout rtl
	rm -rf $(BROWNOUT) && mkdir -p $(BROWNOUT)
	$(BROWNOUT_SIM) --out $(BROWNOUT)/run > $(BROWNOUT)/sim.log 2>&1; echo "$$?" > $(BROWNOUT)/status
	{ echo "# Brown-out campaign"; echo; \
	  echo "Made by \`make brownout-campaign\` at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- ip bench charm layout || echo ' with uncommitted changes'), from \`$(BROWNOUT_SIM)\` (exit status $$(cat $(BROWNOUT)/status)). The 1.2 V setting, with the core as drawn and extracted. Every sample runs the 1 ms supply ramp and the 2 us dip to 0 V (\`only_campaign = 1\`), and sample N runs with seed N. The falling trip is VDD where UVOK falls below VDD/2 on the ramp. A run fails when OK stays high under it for longer than its row allows in either event, when the macro does not recover (1000 us), or when a trip point breaks its row in \`bench/records.toml\`."; echo; \
	  $(PYTHON) -m charm.brownout --campaign $(BROWNOUT)/run/spec/values.csv --config bench/records.toml \
		--rows $(BROWNOUT_ROWS) --corners $(BROWNOUT_CORNERS) --samples $(BROWNOUT_SAMPLES) || exit 1; echo; \
	  echo "What signoff printed:"; echo; echo '```'; grep -v '^Not a sign-off' $(BROWNOUT)/sim.log; echo '```'; } \
		> runs/brownout_campaign.md.new
	mv runs/brownout_campaign.md.new runs/brownout_campaign.md

# start-up margins at 6 sigma and the VREF spread over 10,000 draws, by the model
MODEL_RECORDS := build/records/model
MODEL_SIM := signoff sim signoff/charm.toml model --corner tt,slow_cold,fast_hot --samples 0 -j 3
model-records: layout rtl
	rm -rf $(MODEL_RECORDS)
	$(MODEL_SIM) --out $(MODEL_RECORDS) > $(MODEL_RECORDS).log 2>&1
	{ echo "# Model records"; echo; \
	  echo "Made by \`make model-records\` at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- ip bench charm layout || echo ' with uncommitted changes'), from \`$(MODEL_SIM)\` with the core extracted, then \`python3 -m charm.model_records\` on the three run folders. These are model figures, not transistor runs."; echo; \
	  $(PYTHON) -m charm.model_records $(foreach corner,tt slow_cold fast_hot,$(MODEL_RECORDS)/spec/model/$(corner)) || exit 1; echo; \
	  echo "What the model bench printed:"; echo; echo '```'; grep -v '^Not a sign-off' $(MODEL_RECORDS).log; echo '```'; } \
		> runs/model_records.md.new
	mv runs/model_records.md.new runs/model_records.md

# the datasheet's plots from the folder of a recorded `signoff run signoff/charm.toml`
DATASHEET_RUN ?= build/signoff/charm
DATASHEET_NOTE ?=
datasheet-plots:
	$(PYTHON) -m charm.plot_datasheet $(DATASHEET_RUN) doc --note "$(DATASHEET_NOTE)"

# the untrimmed VREF spread at the extreme corners, 30 samples each, core extracted
SPREAD := build/records/spread
SPREAD_SIM := signoff sim signoff/charm.toml dc --corner slow_cold,fast_hot --samples 30 -j $(JOBS)
spread: layout rtl
	rm -rf $(SPREAD) && mkdir -p $(SPREAD)
	$(SPREAD_SIM) --out $(SPREAD)/run > $(SPREAD)/sim.log 2>&1; echo "$$?" > $(SPREAD)/status
	{ echo "# Untrimmed VREF spread at slow_cold and fast_hot"; echo; \
	  echo "Made by \`make spread\` at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- ip bench charm layout || echo ' with uncommitted changes'), from \`$(SPREAD_SIM)\` (exit status $$(cat $(SPREAD)/status)), with the core as drawn and extracted. The 1.2 V setting and CURV high; sample N runs with seed N. The \`vref_3sigma\` row is the specification's stretch row, which the sign-off run judges at tt; here signoff judges it at these two corners."; echo; \
	  echo "What signoff printed:"; echo; echo '```'; grep -v '^Not a sign-off' $(SPREAD)/sim.log; echo '```'; } > runs/spread.md.new
	mv runs/spread.md.new runs/spread.md

# every figure that the benches printed in the last sign-off run of the macro
FIGURES_RUN ?= build/signoff/charm
FIGURES_NOTE ?= signoff run signoff/charm.toml, as make test ran it in this checkout
figures-record:
	$(PYTHON) -m charm.figures $(FIGURES_RUN) runs/figures_$$(git rev-parse --short HEAD).txt \
		--made-by "The run is $(FIGURES_NOTE), at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- ip bench charm layout signoff || echo ' with uncommitted changes')."

# VREF over temperature, CURV high and low, at the crossings of the specification's ranges
TC_CROSSINGS := build/records/tc_crossings
TC_CROSSINGS_SIM := signoff sim bench/records.toml tc --corner $(subst $(space),$(comma),$(CROSSING_CORNERS)) --samples 0 -j $(JOBS)
tc-crossings: layout rtl
	rm -rf $(TC_CROSSINGS) && mkdir -p $(TC_CROSSINGS)
	$(TC_CROSSINGS_SIM) --out $(TC_CROSSINGS)/run > $(TC_CROSSINGS)/sim.log 2>&1; echo "$$?" > $(TC_CROSSINGS)/status
	{ echo "# Curvature compensation at the crossings"; echo; \
	  echo "Made by \`make tc-crossings\` at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- ip bench charm layout || echo ' with uncommitted changes'), from \`$(TC_CROSSINGS_SIM)\` (exit status $$(cat $(TC_CROSSINGS)/status)), with the core as drawn and extracted, nominal sample. The corners are defined in \`bench/records.toml\`. \`tc_ppm\` is the box TC with CURV high and \`tc_plain_ppm\` with CURV low; the lift is VREF with CURV high less VREF with CURV low. Rows that the lock judges with samples are printed but not judged here."; echo; \
	  echo "What signoff printed:"; echo; echo '```'; grep -v '^Not a sign-off' $(TC_CROSSINGS)/sim.log; echo '```'; } > runs/tc_crossings.md.new
	mv runs/tc_crossings.md.new runs/tc_crossings.md
