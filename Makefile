# the modulator's main job, tests and sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
TONE_BITS := build/signoff/dsm.sim.dsm_tone/spec/dsm_tone/tt/bits.txt
TONE_PAIR := build/signoff/dsm.sim.dsm_tone/spec/dsm_tone/tt/tone_bits.txt

.PHONY: all setup test measure-tests kit-rules signoff tone bench crossings clean layout layout-png extract psrr-png \
	model sweeps thd-png rtl decimator flow running running-overload running-range running-clock running-supply

all: tone

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

# the tests and lint run beside the sign-off runs, which start as soon as gm1 is extracted
test:
	$(MAKE) -j4 measure-tests kit-rules rtl signoff

measure-tests:
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, each with its own log, since the whole-modulator tone of
# signoff/dsm.toml sets the length of the run: the others run at the lowest priority, on the cores that
# the tone leaves idle; the logs are printed in turn afterwards. signoff takes the benches in the order
# of the specification's rows, so the tone starts after the first dsm_dc points end; the DC runs lower
# their own priority, so that the tone keeps its core from then on
signoff: extract
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); rm -f build/$$name.signoff.rc; \
		if [ $$name = dsm ]; then nice=""; else nice="nice -n 19"; fi; \
		{ $$nice signoff run $$config > build/$$name.signoff.log 2>&1; echo $$? > build/$$name.signoff.rc; } & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); echo "signoff run $$config"; cat build/$$name.signoff.log; \
		[ "$$(cat build/$$name.signoff.rc 2>/dev/null)" = 0 ] || { echo "signoff run $$config did not pass"; status=1; }; \
	done; \
	echo "pending items (signoff/pending):"; cat signoff/pending; exit $$status

# whole modulator at tt, range A, -6 dBFS tone: SQNDR, bitstream mean and a spectrum plot, and the
# noise-free model's spectrum on the same input beside the transistors' (committed as doc/model_tone.png)
tone: extract
	signoff sim signoff/dsm.toml dsm_tone --corner tt
	$(PYTHON) -m measure.plot --period 39.0625e-9 --first-edge 5.25e-9 --skip 128 --count 2048 \
		--bin 2 --band-bins 8 --threshold 0.6 --title "dsm_tone, tt, extracted gm1" \
		$(TONE_BITS) build/spectrum.png
	$(PYTHON) -m measure.tone_pair --period 39.0625e-9 --skip 128 --bin 2 --band-bins 8 \
		--title "dsm_tone at tt: extracted gm1 and the noise-free model" $(TONE_PAIR) build/model_tone.png
	@echo "spectra: build/spectrum.png build/model_tone.png"

# the model at tt with parameters from block simulations in both ranges: SNDR against input level,
# drawn into build/sndr_level.png (committed as doc/sndr_level.png)
model: extract
	signoff sim signoff/dsm.toml model_curves --corner tt
	cp build/signoff/dsm.sim.model_curves/spec/model_curves/tt/sndr_level.png build/sndr_level.png

# the model's longer records, outside CI: SNDR against tone frequency, against level at each corner,
# the bitstream mean against an input offset, and a spectrum of 65,536 bits (build/model_spectrum.png,
# committed as doc/model_spectrum.png)
MODEL_RUNS := build/signoff/dsm.sim.model_sndr/spec/model_sndr
sweeps: extract
	for corner in tt ss_cold ff_hot; do signoff sim signoff/dsm.toml model_sndr --corner $$corner || exit 1; \
		mkdir -p build/model_runs && rm -rf build/model_runs/$$corner && cp -r $(MODEL_RUNS)/$$corner build/model_runs/; done
	$(PYTHON) -m model.sweeps build/model_runs build/model_sweeps build/model_spectrum.png

# gm1 from the kit's PCells; the picture is committed as doc/gm1_layout.png
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout:
	$(KLAYOUT_ENV) klayout -zz -r layout/gm1.py

# the project's own check of the kit's LU.b and wide-metal spacing rules on the drawn gm1
kit-rules: layout
	$(PYTHON) layout/kit_rules.py build/layout/gm1.gds

# Magic's netlist of the drawn gm1, and the same with its fingers merged by multiplier, which the
# modulator's benches simulate (signoff/dsm.toml): a third of the devices and half the equations
extract: layout
	signoff extract signoff/gm1.toml gm1
	$(PYTHON) layout/merge_fingers.py build/extracted/gm1.spice build/extracted/gm1.merged.spice

layout-png:
	$(KLAYOUT_ENV) GM1_PNG=doc/gm1_layout.png klayout -zz -r layout/gm1.py

# supply rejection to 20 MHz, the worst mismatch sample at each corner up to the row's 10 MHz, from the
# last signoff run of signoff/dsm.toml; the picture is committed as doc/psrr.png
PSRR_RUNS := build/signoff/dsm/spec/psrr
psrr-png:
	$(PYTHON) -m measure.rejection_plot --fmax 20e6 --row-fmax 10e6 --title "frontend_psrr, worst of 20 samples, extracted gm1" \
		'tt=$(PSRR_RUNS)/tt_sample_*' 'ss_cold=$(PSRR_RUNS)/ss_cold_sample_*' 'ff_hot=$(PSRR_RUNS)/ff_hot_sample_*' doc/psrr.png

# gm1's THD against amplitude at the three corners, both ranges, and against the bias unit current at tt and
# at the crossing ff_cold_high (range A, full scale), from gm1_thd; the picture is committed as doc/gm1_thd.png
THD_LEVELS := 0.1,0.25,0.5,0.75,1.0
THD_UNITS := -1,-0.5,0,0.5,1,2
thd-png: extract
	-signoff sim signoff/dsm.toml gm1_thd --corner tt,ss_cold,ff_hot -j 3 --at level=$(THD_LEVELS) --out build/thd_levels
	-signoff sim crossings/crossings.toml gm1_thd --corner tt,ff_cold_high -j 3 --at level=1 --at unit_ua=$(THD_UNITS) --out build/thd_units
	$(PYTHON) -m measure.level_plot --by-corner --param level --scale 100 --xlabel "amplitude (% of full scale)" \
		--panel build/thd_units/spec/values.csv unit_ua 1 "current added to the 2 uA bias unit (uA)" \
		--ylabel "THD (dB)" --title "gm1_thd, 33 kHz, extracted gm1" \
		build/thd_levels/spec/values.csv "gm1_thd_a=range A" "gm1_thd_b=range B" build/gm1_thd.png

# one bench at one corner while designing: make bench BENCH=gm1_thd CORNER=tt
bench: extract
	signoff sim signoff/dsm.toml $(BENCH) --corner $(CORNER)

# each block's shortest bench and a short whole-modulator run at the crossings, outside CI;
# four runs at a time, each in a copy of the project so that their build folders stay apart
CROSSINGS := ss_hot_low tt_hot_low ff_cold_high ff_hot_low ss_cold_bcs ff_hot_wcs sf fs tt_wcs tt_bcs
CROSSING_BENCHES := gm1_thd gm1_ratio cmfb1_loop cmfb2_loop comparator bias_loop startup dsm_swing
# the model's SNDR where gm1's input-referred noise is highest
SNDR_CROSSINGS := ss_hot_low tt_hot_low ff_hot_low
# the supply rejection at every -40 C crossing and at the 85 C low-supply crossings, 20 mismatch samples
# each as in its sign-off row; these are the longest runs (about 17 minutes each on one thread), so they start first
PSRR_CROSSINGS := tt_cold_low tt_cold_high ff_cold_low ff_cold_high ss_cold_high ss_hot_low tt_hot_low ff_hot_low

crossings: extract
	@rm -rf build/crossings && mkdir -p build/crossings
	@{ for corner in $(PSRR_CROSSINGS); do echo "psrr $$corner"; done; \
		for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo "$$bench $$corner"; done; done; \
		for corner in $(SNDR_CROSSINGS); do echo "model_sndr $$corner"; done; } | \
		xargs -P 4 -n 2 sh -c 'mkdir -p build/crossings/$$0.$$1 && { git ls-files; echo build/layout/gm1.gds; echo build/extracted/gm1.merged.spice; } | tar -cf - -T - | tar -xf - -C build/crossings/$$0.$$1 && \
		if [ $$0 = psrr ]; then samples="--samples 20 -j 1"; else samples=""; fi && \
		cd build/crossings/$$0.$$1 && signoff sim crossings/crossings.toml $$0 --corner $$1 $$samples > ../$$0.$$1.log 2>&1; \
		grep -E "^row |^$$0 " ../$$0.$$1.log | sed "s/^/$$1: /"' | tee build/crossings/summary.txt

# the running loop outside normal conversion, outside CI: overload, RANGE changed, the clock stopped and
# tones on the supply, whole modulator with extracted gm1 (make extract first). The supply target runs
# its two records side by side, so four jobs hold at most five simulations
RUNNING := signoff sim running/running.toml

running:
	$(MAKE) -k -j4 running-overload running-range running-clock running-supply

running-overload:
	$(RUNNING) run_overload --corner $(CORNER) --out build/running/overload

running-range:
	$(RUNNING) run_range --corner $(CORNER) --out build/running/range

running-clock:
	$(RUNNING) run_clock --corner $(CORNER) --out build/running/clock

running-supply:
	signoff sim signoff/dsm.toml psrr --corner $(CORNER) --samples 0 -j 1 --out build/running_psrr
	$(RUNNING) run_supply run_supply_fold --corner $(CORNER) -j 2 --out build/running/supply

# sinc3 decimator: lint with both front ends, the self-checking bench, and the routed and timed block
rtl:
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/sinc3.vvp rtl/sinc3.sv
	yosys -q -p "read_slang rtl/sinc3.sv; hierarchy -check -top sinc3; proc; check -assert"

decimator:
	$(PYTHON) benches/decimator_sim.py

flow:
	flow/run.sh

clean:
	rm -rf build
