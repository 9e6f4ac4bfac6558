# `make block`: the all-cells block through OpenROAD-flow-scripts, kit DRC/LVS sign-off, OpenSTA
# (reskew/flows/block.py; flow config in flows/allcells/).  Needs FLOW_HOME, PDK_ROOT, PYTHON_EXE.
.PHONY: block

block: venv
	$(PY) -m reskew.flows.block --report reports/block.md
