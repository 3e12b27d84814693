# Midrac build and tests

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
# Every configuration in signoff/ but the locked limits it includes.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all convert test pytest signoff clean
all: logic

include mk/logic.mk
include mk/layout.mk
include mk/flow.mk
include mk/docs.mk

# Convert at the typical corner
convert: logic layout
	signoff sim signoff/midrac.toml convert --corner tt

# Run pytest, then signoff on each configuration
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: logic layout
	@rc=0; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; signoff run $$c || rc=$$?; \
	done; exit $$rc

clean:
	rm -rf build
