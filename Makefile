# ==============================================================================
# Makefile  Build, test and sign-off targets
# ==============================================================================

PYTHON  ?= python3
CORNER  ?= tt
CONFIG  := signoff/lane.toml

.PHONY: check install test signoff lane bench plots clean

# full check, as CI runs it
check: install test signoff

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test,plot]"

test:
	$(PYTHON) -m pytest -q

signoff:
	@echo "open items in signoff/pending:"
	@sed -e '/^#/d' -e '/^$$/d' -e 's/^/  /' signoff/pending
	signoff run $(CONFIG)

# one bench at one corner while working
lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# plots committed under doc/
plots:
	$(PYTHON) channel/plot_loss.py doc/channel_loss.png
	$(PYTHON) benches/plot_eye.py build/signoff/lane.sim.lane/spec/lane/tt doc/eye_tt.png

clean:
	rm -rf build
