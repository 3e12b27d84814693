# Datasheet and its plots from a sign-off run

DOCS_VENV := build/venv-docs
SPEC_DIR  ?= build/signoff/midrac/spec

.PHONY: datasheet plots

$(DOCS_VENV)/bin/python: docs/requirements.txt
	python3 -m venv $(DOCS_VENV)
	$(DOCS_VENV)/bin/pip install -q -r $<

# Name the run that made the figures, e.g. make datasheet RUN="CI run of commit abc1234"
datasheet:
	@test -n "$(RUN)" || { echo "datasheet: set RUN to the run that made $(SPEC_DIR)"; exit 1; }
	$(PYTHON) -m midrac.datasheet --spec $(SPEC_DIR) --run "$(RUN)"

plots: $(DOCS_VENV)/bin/python
	$(DOCS_VENV)/bin/python docs/plots.py --spec $(SPEC_DIR) --out docs
