# ----------------------------------------------------------------------------
# Makefile  Set-up, tests, study and sign-off
# ----------------------------------------------------------------------------

PYTHON  := .venv/bin/python
CELLSET ?= all
WORKERS ?=
RUNS    := $(if $(WORKERS),--workers $(WORKERS))

.PHONY: test study sample library signoff bench

# ---- Set-up ----------------------------------------------------------------
# Debian's Python makes the environment, since the pyenv shims need HOME.
.venv/ready: pyproject.toml
	/usr/bin/python3 -m venv .venv
	/usr/bin/python3 -c 'import tomllib; print("\n".join(tomllib.load(open("pyproject.toml", "rb"))["project"]["dependencies"]))' > .venv/requirements.txt
	PIP_NO_CACHE_DIR=1 .venv/bin/pip install --quiet --disable-pip-version-check -r .venv/requirements.txt
	touch $@

# ---- Targets ---------------------------------------------------------------
test: .venv/ready
	$(PYTHON) -m pytest -q

sample: .venv/ready
	$(PYTHON) -m taucompare characterize --cellset sample $(RUNS)

library: .venv/ready
	$(PYTHON) -m taucompare characterize --cellset $(CELLSET) $(RUNS)

study: .venv/ready
	$(PYTHON) -m taucompare characterize --cellset all $(RUNS)
	$(PYTHON) -m taucompare tau-summary --cellset all $(RUNS)
	$(MAKE) signoff CELLSET=all

signoff:
	signoff run signoff/taucompare.toml -D cellset=$(CELLSET)

bench: .venv/ready
	$(PYTHON) -m taucompare bench --cellset sample $(RUNS)
