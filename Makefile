# Kradex build and checks

PYTHON ?= python3
CONFIG := signoff/kradex.toml
CORNER ?= tt
BENCH ?= lane

.PHONY: setup lane bench test check signoff plots clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -v tests

signoff:
	signoff run $(CONFIG)

check: test signoff

plots:
	$(PYTHON) scripts/plot_channel.py
	$(PYTHON) scripts/plot_eye.py

clean:
	rm -rf build
