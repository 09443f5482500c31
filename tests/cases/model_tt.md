# model_tt.json

The rtl bench's stand-in model (the tap search's scores and the duty loop's decisions at tt). Generated,
not edited: made by `python3 bench/model.py --corner tt --save tests/cases/model_tt.json` on 2026-12-20 (its `meta`
names the run: duty inputs from bench/dcc.py, the runs' dcc code, the ngspice runs and CPU seconds). Read it with `model.pdm.Model.load`. Rerun that command after a change to the
output stage, the clock front or the channel; tests/test_model.py checks that it loads and scores
every preset.
