# `make adders`: both 16-bit adders (ours, radix-2 MS-CMOS; and the same adder mapped by Yosys onto the kit)
# through OpenROAD-flow-scripts, kit DRC/LVS sign-off and OpenSTA, side by side (reskew/flows/adders.py;
# flow settings in flows/adders/).  Writes reports/adders.md.  Needs FLOW_HOME, PDK_ROOT, PYTHON_EXE.
.PHONY: adders

adders: venv
	$(PY) -m reskew.flows.adders --report reports/adders.md \
	  --run-line "run: \`make adders\` at commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)$$(git diff --quiet HEAD 2>/dev/null || echo ' plus uncommitted changes'), $$(date -u +%F)"
