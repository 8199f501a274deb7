# =============================================================================
# Makefile: AZUQ benches, loop, tests and sign-off
# =============================================================================

CONFIG  := signoff/azuq.toml
C       ?= tt
B       ?=
PYTHON  ?= python3

.PHONY: bench loop deps test logic model signoff acquire flow wireload datasheet

# -----------------------------------------------------------------------------
# Benches through signoff
# -----------------------------------------------------------------------------

bench:
	@test -n "$(B)" || { echo "usage: make bench B=NAME C=CORNER"; exit 2; }
	signoff sim $(CONFIG) $(B) --corner $(C)

loop:
	signoff sim $(CONFIG) loop --corner $(C)

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

# The pins live in pyproject.toml, so a fresh machine gets what CI tests with
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore \
	    $$($(PYTHON) -c "import tomllib; print(' '.join(tomllib.load(open('pyproject.toml', 'rb'))['project']['dependencies']))")

test: deps
	$(PYTHON) -m pytest -q tests

logic: deps
	$(PYTHON) benches/logic.py

# The fit alone; the comparison with a transistor settling run is listed
model:
	signoff sim $(CONFIG) model --corner $(C)

signoff:
	signoff run $(CONFIG)

# -----------------------------------------------------------------------------
# Targets of later work
# -----------------------------------------------------------------------------

acquire flow wireload datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1
