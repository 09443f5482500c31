# sprtx: the project's commands. `make lane` runs the lane at tt and prints its figures;
# `make test` runs the tests; `make signoff` is the sign-off (only a last line SIGNOFF PASS signs off).
PY ?= python3
CORNER ?= tt

.PHONY: deps lane test signoff channel clean

deps:
	$(PY) -m pip install -q numpy scipy scikit-rf pytest cocotb matplotlib

lane:
	$(PY) bench/lane.py --corner $(CORNER) --plot docs/eye_$(CORNER).png

test:
	$(PY) -m pytest -q tests

signoff:
	signoff run signoff/sprtx.toml

channel:
	$(PY) bench/channel/gen.py

clean:
	rm -rf build
