# Haclin: build, benches and sign-off

SHELL := /bin/bash
VENV := build/venv
PYTHON := $(VENV)/bin/python3
CONFIG := signoff/haclin.toml
CONFIGS := $(CONFIG) signoff/haclin_biquad.toml signoff/haclin_sum_sh.toml signoff/haclin_phase_gen.toml signoff/haclin_bias_ref.toml
SECTIONS := biquad_6k67 biquad_7k50 biquad_9k17 biquad_10k83 biquad_12k50 biquad_13k33

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)/python

.PHONY: power-down-records all setup tables design filter model filter-mismatch plots layout extracted layout-sum-sh layout-plot crossings bringup tone-sweep rejection model-records cell-records model-mismatch datasheet-plots datasheet pytest signoff pending test clean clock-range

all: tables design

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# gm/ID tables from ngspice sweeps of the kit devices
tables: setup
	$(PYTHON) -m haclin.gmid --corner all

# capacitor units of the rounded design with their response, and the units the netlists carry
design: setup
	$(PYTHON) -m haclin.units
	$(PYTHON) -m haclin.netlist

# main job: the whole filter on transistors at the typical corner
filter: setup layout
	signoff sim $(CONFIG) filter --corner tt --samples 0

# the real-number model at tt, its parameters from its own block simulations
model: setup layout
	signoff sim $(CONFIG) model --corner tt --samples 0

# the whole filter at tt with four fixed mismatch seeds, then each OTA's input offset under the
# same draws; about 15 minutes on two cores
MISMATCH_RUN := build/signoff/filter_mismatch
OFFSETS_RUN := build/signoff/filter_offsets
filter-mismatch: setup layout
	signoff sim $(CONFIG) filter --corner tt --samples 4 -j 2 --out $(MISMATCH_RUN)
	signoff sim $(CONFIG) filter_offsets --corner tt --samples 4 -j 2 --out $(OFFSETS_RUN)
	$(PYTHON) -m haclin.offsets $(MISMATCH_RUN) $(OFFSETS_RUN) --samples 4

# response of the netlists' units, and the last whole-filter run at tt if there is one
FILTER_DATA := build/signoff/haclin/spec/filter/tt/filter.dat
plots: setup
	$(PYTHON) -m haclin.plots $(if $(wildcard $(FILTER_DATA)),--filter-data $(FILTER_DATA))

# the datasheet's plots from the last whole signoff run, or from make model-mismatch where there is
# none, and the last bring-up at tt where it is there
SIGNOFF_RUN := build/signoff/haclin
BRINGUP_DATA := build/records/bringup_tt/spec/bringup/tt/bringup.dat
datasheet-plots: setup
	$(PYTHON) -m haclin.plots \
	    $(if $(wildcard $(SIGNOFF_RUN)/spec/model/tt),--signoff-run $(SIGNOFF_RUN),--model-runs build/records) \
	    $(if $(wildcard $(BRINGUP_DATA)),--bringup-data $(BRINGUP_DATA))

# the datasheet's table of rows from the last whole signoff run of both configurations, named as
# RUN_NAME gives it (make datasheet RUN_NAME="the CI run on 1234abc")
datasheet: setup
	$(PYTHON) -m haclin.datasheet --run build/signoff --name "$(RUN_NAME)"

# every drawn cell; Magic's device generators run inside. Sign-off simulates the merged
# extractions, so they are remade with every layout and a fault built by make layout reaches them.
# signoff extract refuses a layout that does not match its schematic, so a failed extraction
# leaves no merged netlist, and the lvs check rather than the build gives the verdict.
layout: setup layout-sum-sh
	for section in $(SECTIONS); do $(PYTHON) layout/biquad.py $$section --out build/gds/$$section.gds || exit 1; done
	$(PYTHON) layout/phase_gen.py --out build/gds/phase_gen.gds
	$(PYTHON) layout/bias_ref.py bias_ref --out build/gds/bias_ref.gds
	$(MAKE) --no-print-directory extracted || echo "layout: extraction failed, no merged netlist is left for sign-off"

# Magic's netlist of each drawn cell, and the same with its parallel fingers merged for
# extracted = "..." in the configurations. -D merged= clears that key, because signoff extract
# would otherwise write the merged netlist back instead of Magic's. Each cell is extracted on its
# own, so that one that fails LVS leaves the others' netlists.
DRAWN := $(SECTIONS) sum_sh phase_gen bias_ref
extracted: setup
	rm -f $(foreach cell,$(DRAWN),build/extracted/magic/$(cell).spice build/extracted/merged/$(cell).spice)
	status=0; \
	for cell in $(SECTIONS); do \
	    signoff extract -D merged= --to build/extracted/magic --out build/extracted/log/$$cell signoff/haclin_biquad.toml $$cell || status=1; \
	done; \
	signoff extract -D merged= --to build/extracted/magic --out build/extracted/log/sum_sh signoff/haclin_sum_sh.toml sum_sh || status=1; \
	signoff extract -D merged= --to build/extracted/magic --out build/extracted/log/phase_gen signoff/haclin_phase_gen.toml phase_gen || status=1; \
	signoff extract -D merged= --to build/extracted/magic --out build/extracted/log/bias_ref signoff/haclin_bias_ref.toml bias_ref || status=1; \
	for cell in $(DRAWN); do \
	    test -f build/extracted/magic/$$cell.spice || continue; \
	    $(PYTHON) -m haclin.fingers build/extracted/magic/$$cell.spice build/extracted/merged/$$cell.spice || status=1; \
	done; \
	exit $$status

layout-sum-sh: setup
	$(PYTHON) layout/sum_sh.py --out build/gds/sum_sh.gds

layout-plot: setup
	$(PYTHON) layout/biquad.py biquad_7k50 --out build/gds/biquad_7k50.gds --plot doc/plots/layout.png

pytest: setup tables
	$(PYTHON) -m pytest -q tests

signoff: setup tables layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# pytest and the layout side by side, then the five sign-offs, three at a time, each printed
# whole when it ends. haclin.toml sets the length of the run: its whole filter at ff_cold, then
# its planted faults, which signoff runs side by side on -j / 4 cores each. With -j 8 the model
# fault ran its 36 points two at a time and ended 16 minutes after the faults began (CI run on
# a9a787f), so haclin.toml takes twelve runs at once, three cores a fault; the four cell
# configurations share the eight cores with it until they end.
SIGNOFF_JOBS_haclin := 12
SIGNOFF_JOBS_haclin_biquad := 2
SIGNOFF_JOBS_haclin_sum_sh := 1
SIGNOFF_JOBS_haclin_phase_gen := 2
SIGNOFF_JOBS_haclin_bias_ref := 1
test:
	$(MAKE) --no-print-directory -j2 pytest layout
	status=0; $(MAKE) --no-print-directory -k -j3 --output-sync=target \
	    $(foreach config,$(CONFIGS),signoff-$(basename $(notdir $(config)))) || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

signoff-%:
	signoff run signoff/$*.toml -j $(SIGNOFF_JOBS_$*)

clean:
	rm -rf build

# area, extracted loads of the estimated nets and pole shift of each drawn cell, and a picture of
# all seven; the two sections runs take a few minutes each
CELL_RUNS := build/records/sections_schematic build/records/sections_extracted
cell-records: setup layout
	mkdir -p build/records
	signoff sim $(CONFIG) sections --corner tt --samples 0 --schematic --out build/records/sections_schematic \
	    > build/records/sections_schematic.txt 2>&1
	signoff sim $(CONFIG) sections --corner tt --samples 0 --out build/records/sections_extracted \
	    > build/records/sections_extracted.txt 2>&1
	$(PYTHON) -m haclin.cell_records $(CELL_RUNS) --plot doc/plots/cells.png

# the whole filter at five tones from 7.5 to 12.5 kHz on transistors and in the model, at tt,
# outside CI; five ngspice runs side by side, about 10 minutes
tone-sweep: setup tables layout
	mkdir -p build/records
	signoff sim $(RECORDS) tone_sweep --corner tt --samples 0 --out build/records/tone_sweep \
	    > build/records/tone_sweep.txt 2>&1

# gain from tones on vdd and on vcm to vout, 2 ms of the whole filter at tt each, outside CI; the
# rejection_vdd_* runs put the tones on one group of cells alone, to find the coupling path.
# `make -j5 rejection` runs all five at once, about 40 minutes.
REJECTION_PATHS := vdd vcm vdd_clock vdd_bias vdd_signal
rejection: $(addprefix rejection-,$(REJECTION_PATHS))

rejection-%: setup tables layout
	mkdir -p build/records
	signoff sim $(RECORDS) rejection_$* --corner tt --samples 0 --out build/records/rejection_$* \
	    > build/records/rejection_$*.txt 2>&1

# the whole filter leaving a long power-down, from the states' leakage equilibrium and from vss,
# at tt and ss_cold (2 ms, about 35 minutes each), and the power-down current at ff, 1.98 V and
# 85 C; outside CI. `make -j5 power-down-records` runs all five at once.
PD_RECOVERY_RUNS := pd_recovery_tt pd_recovery_ss_cold pd_recovery_rails_tt pd_recovery_rails_ss_cold
power-down-records: $(addprefix record-,$(PD_RECOVERY_RUNS)) record-power_down_ff_high_hot

record-%: setup tables layout
	mkdir -p build/records
	run=$*; bench=$${run%_*}; corner=$${run##*_}; \
	case $$run in *_ss_cold) bench=$${run%_ss_cold}; corner=ss_cold;; *_ff_high_hot) bench=$${run%_ff_high_hot}; corner=ff_high_hot;; esac; \
	signoff sim $(RECORDS) $$bench --corner $$corner --samples 0 --out build/records/$$run > build/records/$$run.txt 2>&1

# short benches at the crossings of the supply, temperature and process ranges, outside CI;
# the whole filter only at the two crossings nearest its headroom limits
CROSSINGS := benches/crossings.toml
CROSSING_BENCHES := ota_swing ota_loop phase_gap bias_start switch_sweep settle sum_taps
crossings: setup tables layout
	mkdir -p build/crossings
	for name in $(CROSSING_BENCHES); do \
	    signoff sim $(CROSSINGS) $$name -j 2 --samples 0 > build/crossings/$$name.txt 2>&1 || exit 1; \
	done
	for corner in ff_low_hot ss_low_cold_passives_low; do \
	    signoff sim $(CROSSINGS) filter --corner $$corner --samples 0 > build/crossings/filter_$$corner.txt 2>&1; \
	done

# the whole filter brought up from a supply ramp, outside CI; about an hour of one core a corner,
# and `make -j2 bringup` runs both corners at once
RECORDS := benches/records.toml
BRINGUP_CORNERS := tt ss_cold
bringup: $(addprefix bringup-,$(BRINGUP_CORNERS))

bringup-%: setup tables layout
	mkdir -p build/records
	signoff sim $(RECORDS) bringup --corner $* --samples 0 --out build/records/bringup_$* > build/records/bringup_$*.txt 2>&1

# the model at 8 mismatch samples at each corner, for the datasheet's spread; about 4 minutes of
# 6 cores a corner
MODEL_CORNERS := tt ss_hot ss_cold ff_cold
model-mismatch: setup tables layout
	mkdir -p build/records
	for corner in $(MODEL_CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner --samples 8 -j 6 --out build/records/model_$$corner \
	        > build/records/model_$$corner.txt 2>&1 || exit 1; \
	done

# state peaks of the model at full scale and 1 dB over it, at each corner; about 2 minutes of one
# core a corner
MODEL_RECORDS := benches/model_records.toml
model-records: setup tables layout
	mkdir -p build/records
	for corner in $(MODEL_CORNERS); do \
	    signoff sim $(MODEL_RECORDS) model_records --corner $$corner --samples 0 \
	        --out build/records/model_records_$$corner > build/records/model_records_$$corner.txt 2>&1 || exit 1; \
	done

# the clock range, outside CI: settling of every section at ss_cold at 1.09 MHz (and 1.12 MHz for
# the 9.17 kHz section, past the upper end), the phase lengths there, the droop bench at ss_hot
# and at ff with 1.98 V and 85 C, the 7.5 kHz residues at 272 kHz, the model at both ends and the
# whole filter at 272 kHz at ss_hot; about 25 minutes on two cores, the whole filter the longest
CLOCK_SECTIONS := 6k67 9k17 10k83 12k50 13k33
CLOCK_HIGH := 1.09e6
CLOCK_LOW := 272e3
clock-range: setup tables layout
	mkdir -p build/records
	for section in $(CLOCK_SECTIONS); do \
	    signoff sim signoff/haclin_biquad.toml settle_$$section --corner ss_cold --samples 0 --at fclk=$(CLOCK_HIGH) \
	        --out build/records/settle_$${section}_high_ss_cold > build/records/settle_$${section}_high_ss_cold.txt 2>&1; \
	done
	signoff sim signoff/haclin_biquad.toml settle --corner ss_cold --samples 0 --at fclk=$(CLOCK_HIGH) \
	    --out build/records/settle_7k50_high_ss_cold > build/records/settle_7k50_high_ss_cold.txt 2>&1
	signoff sim signoff/haclin_biquad.toml settle_9k17 --corner ss_cold --samples 0 --at fclk=1.14e6 \
	    --out build/records/settle_9k17_past_ss_cold > build/records/settle_9k17_past_ss_cold.txt 2>&1
	signoff sim $(CONFIG) phase_gap --corner ss_cold --samples 0 --at fclk=$(CLOCK_HIGH) \
	    --out build/records/phase_gap_high_ss_cold > build/records/phase_gap_high_ss_cold.txt 2>&1
	signoff sim $(CONFIG) settle --corner ss_hot --samples 0 --at fclk=$(CLOCK_LOW) \
	    --out build/records/settle_7k50_low_ss_hot > build/records/settle_7k50_low_ss_hot.txt 2>&1
	signoff sim $(CONFIG) droop --corner ff_cold --samples 0 --at fclk=$(CLOCK_LOW) --at temp=85 \
	    --out build/records/droop_low_ff_hot > build/records/droop_low_ff_hot.txt 2>&1
	for run in "tt $(CLOCK_HIGH) high" "ss_cold $(CLOCK_HIGH) high" "tt $(CLOCK_LOW) low" "ss_hot $(CLOCK_LOW) low"; do \
	    set -- $$run; \
	    HACLIN_SPICE_RUNS=2 signoff sim $(CONFIG) model --corner $$1 --samples 0 --at fclk=$$2 \
	        --out build/records/model_$$3_$$1 > build/records/model_$$3_$$1.txt 2>&1 || exit 1; \
	done
	timeout 90m signoff sim $(CONFIG) filter --corner ss_hot --samples 0 --at fclk=$(CLOCK_LOW) \
	    --out build/records/filter_low_ss_hot > build/records/filter_low_ss_hot.txt 2>&1
