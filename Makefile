# Thin wrapper: the work is leakwatch's, the judgement signoff's.
PYTHON ?= python3
VENV   := .venv
BIN    := $(VENV)/bin

.PHONY: venv characterize test

venv: $(VENV)/installed

$(BIN)/python:
	$(PYTHON) -m venv $(VENV)

# Installs again whenever the package's metadata changes.
$(VENV)/installed: pyproject.toml | $(BIN)/python
	$(BIN)/python -m pip install --quiet -e '.[test]'
	touch $@

# Both libraries of every shipped corner: build/lib/characterised/ and build/lib/released/.
# JOBS=N sets the workers; the default is one a core.
JOBS ?=
characterize: venv
	$(BIN)/leakwatch characterize $(if $(JOBS),--jobs $(JOBS))

# The tests, the libraries, and signoff on each of the two variants
# characterize exits 1 when a cell fails at some corner and is left out of that corner's
# files; signoff then fails the absent cell unless its row stands on signoff/pending, so only
# an exit of 2 (could not run) stops the target here.
test: venv
	$(BIN)/python -m pytest -q tests
	$(BIN)/leakwatch characterize $(if $(JOBS),--jobs $(JOBS)) || [ $$? -eq 1 ]
	PATH="$(CURDIR)/$(BIN):$$PATH" signoff run signoff/leakwatch.toml
	PATH="$(CURDIR)/$(BIN):$$PATH" signoff run signoff/leakwatch.toml -D set=characterised
