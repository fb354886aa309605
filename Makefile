# hailink-demod build and test entry points
PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: all tables check pytest link signoff test clean study-offset study-carrier

all: logic-cosim logic-cells

include logic.mk

tables:
	$(PYTHON) scripts/tables.py

check: check-rtl pytest

pytest:
	$(PYTHON) -m pytest -q tests

# the main job: trim at 1.2 V and 27 C, then 8 preamble ones and 64 PRBS bits at typical
link: all
	signoff sim signoff/demod.toml link --corner tt --out build/link
	@grep -h "bits:\|latency" build/link/spec/link/tt/command.log

# every configuration in signoff/, then the open items
signoff: all
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run -j $$(nproc) $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: all tables check signoff

clean:
	rm -rf build

# outside CI: the link at tt with the comparator pair's offsets fixed at +-4 mV and +-5.2 mV
study-offset: all
	signoff sim studies/offset.toml link_plus_minus link_minus_plus link_three_sigma --corner tt --out build/study_offset

# outside CI: the link with the carrier at -5% and +5%, two carrier cycles a bit, at every corner
study-carrier: all
	signoff sim -j $$(nproc) studies/carrier.toml link_carrier_low link_carrier_high --corner tt,ss_cold,ff_hot --out build/study_carrier
