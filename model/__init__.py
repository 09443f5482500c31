"""sprtx peak-distortion model (model/pdm.py): numpy and scipy only, no ngspice."""
