CONFIG := signoff/tacit_mash.toml
VIN ?= 0.05
CORNER ?= tt

.PHONY: all setup sim test pytest signoff clean

all: test

setup:
	python3 -m pip install -q --disable-pip-version-check numpy pytest

# main job: the whole modulator converting one DC input at the typical corner
sim: setup
	signoff sim $(CONFIG) conversion --corner $(CORNER) --at vin_dc=$(VIN)

pytest: setup
	python3 -m pytest -q tests

signoff:
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config; \
	done

test: pytest signoff

clean:
	rm -rf build
