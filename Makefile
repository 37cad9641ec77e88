CONFIG := signoff/tacit_mash.toml
VIN ?= 0.05
CORNER ?= tt

.PHONY: all setup sim test pytest signoff clean

all: test

VENV := build/venv

# the benches run python3 with NumPy; the tests run in a venv that adds pytest
setup: $(VENV)/bin/python

$(VENV)/bin/python:
	python3 -c "import numpy" || { echo "python3 has no NumPy; on Debian: apt-get install python3-numpy"; exit 1; }
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check pytest

# main job: the whole modulator converting one DC input at the typical corner
sim: setup
	signoff sim $(CONFIG) conversion --corner $(CORNER) --at vin_dc=$(VIN)

pytest: setup
	$(VENV)/bin/python -m pytest -q -p no:cacheprovider tests

signoff:
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config; \
	done

test: pytest signoff

clean:
	rm -rf build
