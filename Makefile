# hailink-demod build and test entry points
PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: all python-packages tables check pytest link signoff test clean study-offset study-carrier study-phase study-carrier-noise \
	plot-reversal crossings link-mismatch link-mismatch-sample link-mismatch-noise link-quiet link-offset-late offset-loop-study link-offset-corners lost-bits startup

all: python-packages logic-cosim logic-cells

# what the benches, the layout script and the tests import (requirements.txt), installed into
# $(PYTHON) once; .ci/run installs the same file
python-packages: build/python-packages.stamp

build/python-packages.stamp: requirements.txt
	$(PYTHON) -m pip install --no-cache-dir -q --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

include logic.mk
include layout.mk
include model.mk

tables:
	$(PYTHON) scripts/tables.py

check: check-rtl pytest

pytest:
	$(PYTHON) -m pytest -q tests

# the main job: trim at 1.2 V and 27 C, then 8 preamble ones and 64 PRBS bits at typical
link: all
	signoff sim signoff/demod.toml link --corner tt --out build/link
	@grep -h "bits:\|latency" build/link/spec/link/tt/command.log

# every configuration in signoff/ at once, so that the short ones fill the cores that the long
# link runs leave idle; each one's output is printed whole when all have ended, then the open items
# The three links and three agreement runs of demod.toml take six workers for about 11 minutes
# from the start, and the four offset links start only once the rows before them have started, so
# one worker in four over the cores (10 on 8, 2 on 2) gives the short runs four workers and the
# offset links an earlier start; signoff shares the same workers out among the faults. Each run's
# start and length follow, read off its run folder.
SIGNOFF_JOBS = $$(( $$(nproc) + $$(nproc) / 4 ))
signoff: all
	@mkdir -p build/signoff_logs; pids=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run -j $(SIGNOFF_JOBS) $$config > build/signoff_logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  cat build/signoff_logs/$$(basename $$config .toml).log; \
	done; \
	echo "run times:"; $(PYTHON) scripts/bench_times.py $$(for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; echo build/signoff/$$(basename $$config .toml); done) || status=1; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: all tables check signoff

clean:
	rm -rf build

# outside CI: the link at tt with the comparator pair's offset difference fixed
study-offset: all
	signoff sim -j $$(nproc) studies/offset.toml link_plus_minus link_minus_plus link_three_sigma --corner tt --out build/study_offset

# outside CI: PRBS data bits 33 to 64 with the pair's offset difference at plus and minus 3 sigma and noise, at ss_cold
link-offset-late: all
	signoff sim -j 2 studies/offset.toml link_offset_plus_late link_offset_minus_late --corner ss_cold --out build/link_offset_late

# outside CI: the comparator's offset loop as ideal blocks on the link's frame, for its time constant
offset-loop-study:
	$(PYTHON) scripts/offset_loop_study.py

# outside CI: the pair's offset difference at plus and minus 3 sigma on each comparator at every
# corner, and at +3 sigma on the weaker path at the two crossings where one path is weakest, with
# noise; then one table of bit errors, window figures and lost bits (10 to 20 CPU-minutes a run)
OFFSET_RUNS := build/link_offset_corners
OFFSET_BENCHES := link_offset_lsb_plus link_offset_lsb_minus link_offset_usb_plus link_offset_usb_minus
link-offset-corners: all
	signoff sim -j $$(nproc) studies/offset.toml $(OFFSET_BENCHES) --corner tt,ss_cold,ff_hot --out $(OFFSET_RUNS)/corners
	signoff sim -j 2 studies/offset.toml link_offset_lsb_plus --corner ss_cold_high --out $(OFFSET_RUNS)/ss_cold_high
	signoff sim -j 2 studies/offset.toml link_offset_usb_plus --corner ff_hot_low --out $(OFFSET_RUNS)/ff_hot_low
	$(PYTHON) scripts/offset_summary.py $(OFFSET_RUNS)/corners $(OFFSET_RUNS)/ss_cold_high $(OFFSET_RUNS)/ff_hot_low \
		> $(OFFSET_RUNS)/summary.md; status=$$?; cat $(OFFSET_RUNS)/summary.md; exit $$status

# the cause of each bit lost in saved link runs (link_waves.npz) under LOST_BITS_RUNS
LOST_BITS_RUNS ?= $(OFFSET_RUNS)
lost-bits:
	$(PYTHON) scripts/lost_bits.py $(LOST_BITS_RUNS)

# the macro's power-up bench at every corner
startup: all
	signoff sim -j 2 signoff/demod.toml startup --corner tt,ss_cold,ff_hot --out build/startup

# outside CI: the link with the carrier at -5% and +5%, two carrier cycles a bit, at every corner
study-carrier: all
	signoff sim -j $$(nproc) studies/carrier.toml link_carrier_low link_carrier_high --corner tt,ss_cold,ff_hot --out build/study_carrier

# outside CI: the same with 3 mV rms of noise at the pins, at the two extreme corners
study-carrier-noise: all
	signoff sim -j $$(nproc) studies/carrier.toml link_noise_carrier_low link_noise_carrier_high --corner ss_cold,ff_hot --out build/study_carrier_noise

# outside CI: the transmitter's reversal 15, 45 and 90 degrees after its zero crossing, at every corner
study-phase: all
	signoff sim -j $$(nproc) studies/link.toml link_phase15 link_phase45 link_phase90 --corner tt,ss_cold,ff_hot --out build/study_phase

# outside CI: the link at typical, with and without noise, then its nodes around reversals
plot-reversal: all
	signoff sim -j 2 studies/link.toml link_waves link_noise_waves --corner tt --out build/study_waves
	$(PYTHON) scripts/plot_reversal.py build/study_waves/spec/link_waves/tt/link_waves.npz build/plots/reversal_tt.png --title "link, tt"
	$(PYTHON) scripts/plot_reversal.py build/study_waves/spec/link_noise_waves/tt/link_waves.npz build/plots/reversal_noise_tt.png --title "link, tt, 3 mV rms noise"

# outside CI: each block's shortest bench and the link (with its waveforms kept) at the crossings of the specification's ranges
CROSSINGS := ss_cold_high,ff_hot_low,ss_passives_bcs,ff_passives_wcs
# (edge_threshold at the codes that the trim search picks at the corners' process: 23 at ss, 8 at ff)
crossings: all
	signoff sim -j $$(nproc) studies/crossings.toml filters comparator_speed delay_codes link --corner $(CROSSINGS) --out build/crossings
	signoff sim -j 2 studies/crossings.toml edge_threshold --corner ss_cold_high,ss_passives_bcs --at code=23 --out build/crossings_edge_ss
	signoff sim -j 2 studies/crossings.toml edge_threshold --corner ff_hot_low,ff_passives_wcs --at code=8 --out build/crossings_edge_ff

# outside CI: the link without noise at every corner, for the window's own figures
link-quiet: all
	signoff sim -j 3 studies/link.toml link_quiet --corner tt,ss_cold,ff_hot --out build/link_quiet

# outside CI: the link over 30 fixed-seed mismatch samples at typical, each with its own trim search (32 data bits a sample)
link-mismatch: all
	signoff sim -j $$(nproc) studies/link.toml link_mismatch --corner tt --samples 30 --out build/link_mismatch

# outside CI: one sample of link-mismatch alone, e.g. make link-mismatch-sample SAMPLE=24
SAMPLE ?= 1
link-mismatch-sample: all
	signoff sim studies/link.toml link_mismatch_sample -D mismatch_sample=$(SAMPLE) --corner tt \
		--out build/link_mismatch_sample$(SAMPLE)

# outside CI: the same 30 samples with 3 mV rms of noise at ss_cold (about 15 CPU-minutes a
# sample), then their table for doc/corners.rst
MISMATCH_NOISE_RUNS := build/link_mismatch_noise
MISMATCH_JOBS ?= $$(nproc)
link-mismatch-noise: all
	signoff sim -j $(MISMATCH_JOBS) studies/link.toml link_mismatch_noise --corner ss_cold --samples 30 \
		--out $(MISMATCH_NOISE_RUNS); simulated=$$?; \
	$(PYTHON) scripts/mismatch_table.py $(MISMATCH_NOISE_RUNS) > $(MISMATCH_NOISE_RUNS)/table.rst; tabled=$$?; \
	cat $(MISMATCH_NOISE_RUNS)/table.rst; exit $$(( simulated || tabled ))

# outside CI: the runs behind the datasheet's plots (the link at three corners with its waveforms,
# the delay per code and over supply and temperature), then the plots in doc/ and the BCLK and
# DATA timing table (build/datasheet/bclk_timing.rst)
DATASHEET_RUNS := build/datasheet
DATASHEET_JOBS ?= 2
.PHONY: datasheet-plots
datasheet-plots: all check-rtl
	signoff sim -j $(DATASHEET_JOBS) studies/link.toml link_waves --corner tt,ss_cold,ff_hot --out $(DATASHEET_RUNS)/link
	signoff sim -j $(DATASHEET_JOBS) studies/datasheet.toml delay_code_sweep delay_grid --corner tt,ss_cold,ff_hot --out $(DATASHEET_RUNS)/delay
	$(PYTHON) scripts/plot_reversal.py $(DATASHEET_RUNS)/link/spec/link_waves/tt/link_waves.npz \
		$(DATASHEET_RUNS)/reversal_tt.png --title "link, tt, extracted usb_path"
	$(PYTHON) scripts/datasheet_plots.py plot --link $(DATASHEET_RUNS)/link --delay $(DATASHEET_RUNS)/delay \
		--reversal $(DATASHEET_RUNS)/reversal_tt.png --out doc
	$(PYTHON) scripts/bclk_timing.py --rtl build/logic/check_rtl.log \
		$(foreach corner,tt ss_cold ff_hot,$(corner)=$(DATASHEET_RUNS)/link/spec/link_waves/$(corner)/link_waves.npz) \
		> $(DATASHEET_RUNS)/bclk_timing.rst
	cat $(DATASHEET_RUNS)/bclk_timing.rst

# outside CI: model bit errors against the comparator pair's offset difference on each path, 0 to
# 5 sigma both ways, 2000 bits each with the link's noise, at every corner; then the table and
# the plot in doc/
MODEL_SWEEP_RUNS := build/model_offset_sweep
.PHONY: model-offset-sweep model-agreement-quiet
model-offset-sweep: all
	signoff sim -j 2 studies/model.toml model_offset_sweep --corner tt,ss_cold,ff_hot --out $(MODEL_SWEEP_RUNS)
	$(PYTHON) scripts/model_offset_plot.py $(MODEL_SWEEP_RUNS)

# outside CI: the agreement bench and the four offset links' agreement without noise, at every corner
model-agreement-quiet: all
	signoff sim -j 2 studies/model.toml agreement_quiet agreement_quiet_lsb_plus agreement_quiet_lsb_minus \
		agreement_quiet_usb_plus agreement_quiet_usb_minus --corner tt,ss_cold,ff_hot --out build/model_agreement_quiet
