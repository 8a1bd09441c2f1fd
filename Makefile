# ----------------------------------------------------------------------------
# Makefile  Set-up, tests, study and sign-off
# ----------------------------------------------------------------------------

PYTHON  := .venv/bin/python
CELLSET ?= all
POINTS  ?= all
WORKERS ?=

# Every command, test and sign-off fault below reads the count from here
ifneq ($(WORKERS),)
export TAUCOMPARE_WORKERS := $(WORKERS)
endif

.PHONY: test study sample library tables motis signoff bench refresh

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
	$(PYTHON) -m taucompare characterize --cellset sample

library: .venv/ready
	$(PYTHON) -m taucompare characterize --cellset $(CELLSET)

study: .venv/ready
	$(PYTHON) -m taucompare characterize --cellset all
	$(PYTHON) -m taucompare tau-summary --cellset all
	$(MAKE) signoff CELLSET=all
	$(PYTHON) -m taucompare tables --cellset sample
	$(PYTHON) -m taucompare motis --cellset sample --points all
	$(PYTHON) -m taucompare motis --cellset sample --part tau-sweep

# The motis and ita methods run on the sample's cells in this release
tables: .venv/ready
	$(PYTHON) -m taucompare tables --cellset $(CELLSET)

motis: .venv/ready
	$(PYTHON) -m taucompare motis --cellset $(CELLSET) --points $(POINTS)

signoff:
	signoff run signoff/taucompare.toml -D cellset=$(CELLSET)

bench: .venv/ready
	$(PYTHON) -m taucompare bench --cellset sample

# ---- Committed outputs -----------------------------------------------------
# Each committed output names the commit that made it, so every generator
# runs on a clean tree into build/ and the copies come last.
LIBRARY  := taucompare_tt_1p20V_25C.lib
CLEAN    := git diff --quiet HEAD || { echo "refresh: the tree has uncommitted changes" >&2; exit 1; }
LIBS     := $(PYTHON) -m taucompare characterize --cellset sample && \
            $(PYTHON) -m taucompare characterize --cellset all
LIBS_CP  := cp build/lib/sample/$(LIBRARY) lib/sample/ && cp build/lib/all/$(LIBRARY) lib/all/
TAU      := rm -rf build/doc/metastability.csv build/doc/figures && \
            $(PYTHON) -m taucompare tau-summary --cellset all
TAU_CP   := cp build/doc/metastability.csv doc/ && rm -f doc/figures/*.png && cp build/doc/figures/*.png doc/figures/
INDEX    := $(PYTHON) -m taucompare index-error --cell sg13g2_dfrbp_1
INDEX_CP := cp build/doc/index_error.md doc/
SEEDS    := $(PYTHON) -m taucompare seed-widths
SEEDS_CP := cp build/config/seed_widths.toml config/

.PHONY: refresh-libraries refresh-metastability refresh-index-error refresh-seed-widths

refresh: .venv/ready
	@$(CLEAN)
	$(LIBS) && $(TAU) && $(INDEX)
	$(LIBS_CP) && $(TAU_CP) && $(INDEX_CP)

refresh-libraries: .venv/ready
	@$(CLEAN)
	$(LIBS)
	$(LIBS_CP)

refresh-metastability: .venv/ready
	@$(CLEAN)
	$(TAU)
	$(TAU_CP)

refresh-index-error: .venv/ready
	@$(CLEAN)
	$(INDEX)
	$(INDEX_CP)

# The seed widths are measured on lib/all, so they follow a refresh of the
# libraries at a later commit
refresh-seed-widths: .venv/ready
	@$(CLEAN)
	$(SEEDS)
	$(SEEDS_CP)
