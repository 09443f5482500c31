PY ?= python3
CORNER ?= tt
# numpy's BLAS on one thread: benches run side by side, and its idle threads spin on the shared cores
export OPENBLAS_NUM_THREADS = 1

.PHONY: deps lane lane17 echo test signoff channel rtl flow model dcc driver emphasis timing decap-sweep crossed wire2 window docs clean

deps:
	$(PY) -m pip install -q numpy scipy scikit-rf pytest cocotb matplotlib

# the whole lane at one corner, with its training trace and far-end eye
lane:
	$(PY) bench/lane.py --corner $(CORNER) --plot doc/eye_$(CORNER).png \
	    --plot-training doc/training_$(CORNER).png

# the same lane at tt over the 17 dB channel (stretch row lane17_errors; signoff's bench lane17)
lane17:
	$(PY) bench/lane.py --corner tt --channel ch17

# the lane at tt and ss over the channel with connector echoes (design review T4), outside CI; the
# datasheet records both runs
echo:
	mkdir -p build
	$(PY) bench/lane.py --corner tt --channel ch14echo > build/echo_tt.log 2>&1; \
	    st=$$?; cat build/echo_tt.log; exit $$st
	$(PY) bench/lane.py --corner ss --channel ch14echo > build/echo_ss.log 2>&1; \
	    st=$$?; cat build/echo_ss.log; exit $$st

test:
	$(PY) -m pytest -q tests

signoff:
	signoff run signoff/sprtx.toml

channel:
	$(PY) bench/channel/gen.py

# benches by hand, one corner each (signoff runs the same scripts)
rtl:
	$(PY) bench/rtl.py

# the logic through the kit's stock ORFS flow (signoff's bench flow), in build/flow
flow:
	$(PY) flow/flow.py

model:
	$(PY) bench/model.py --corner $(CORNER) --plot doc/bathtub_$(CORNER).png

dcc:
	SPRTX_CORNER=$(CORNER) $(PY) bench/dcc.py

driver:
	$(PY) bench/driver.py --corner $(CORNER)

emphasis:
	$(PY) bench/emphasis.py --corner $(CORNER)

timing:
	$(PY) bench/timing.py --corner $(CORNER) --plot doc/margins.png

# the decap's droop sweep (lane review L2): replays the lane's own supply current (from lane runs at
# tt, ff and ss made first, e.g. `make lane CORNER=ff`) into the package and the decap
decap-sweep:
	$(PY) bench/unit/decap.py --raw tt build/runs/lane_ch14_tt/lane.raw \
	    --raw ff build/runs/lane_ch14_ff/lane.raw --raw ss build/runs/lane_ch14_ss/lane.raw \
	    --c 30p,50p,75p,100p,120p,150p,200p,300p,500p,1n --r 0.3,0.5,1,1.5,2,3

# each block's shortest bench once at the crossed corners (bench/crossed_corners.toml), one after
# another, outside CI; the table goes to build/crossed/results.md. CROSSED_SKIP=timing,lane leaves
# benches out (written as NOT RUN).
CROSSED_SKIP ?=
crossed:
	$(PY) bench/crossed.py $(if $(CROSSED_SKIP),--skip $(CROSSED_SKIP))

# every wire load at twice its estimate (wire = 2, wire_out = 1) at ss: lane, driver, emphasis,
# timing, dcc and model, outside CI; the datasheet's three wire loadings name this run
wire2:
	mkdir -p build
	signoff sim signoff/sprtx.toml lane driver emphasis timing dcc model --corner ss --at wire=2 --at wire_out=1 \
	    --out build/wire2 2>&1 | tee build/wire2.log

# the lane at tt with d[15:0] at each end of the 16:8 stage's window after ck1g56 rising (-100 and
# +275 ps; the logic's flow holds d inside it), outside CI; the datasheet records both runs
window:
	mkdir -p build
	$(PY) bench/lane.py --corner tt --launch-ps -100 > build/window_early.log 2>&1; \
	    st=$$?; cat build/window_early.log; exit $$st
	$(PY) bench/lane.py --corner tt --launch-ps 275 > build/window_late.log 2>&1; \
	    st=$$?; cat build/window_late.log; exit $$st

# the committed plots: training trace at tt, eyes at tt, ss and ff, bathtub at ss, margin scan and
# de-emphasis per code at tt
docs:
	$(PY) bench/lane.py --corner tt --plot doc/eye_tt.png --plot-training doc/training_tt.png
	$(PY) bench/lane.py --corner ss --plot doc/eye_ss.png
	$(PY) bench/lane.py --corner ff --plot doc/eye_ff.png
	$(PY) bench/model.py --corner ss --plot doc/bathtub_ss.png
	$(PY) bench/timing.py --corner tt --plot doc/margins.png
	$(PY) bench/emphasis.py --corner tt --plot doc/deemphasis.png

clean:
	rm -rf build
