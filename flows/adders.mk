# `make adders`: both 16-bit adders (ours, radix-2 MS-CMOS; and the same adder mapped by Yosys onto the kit)
# through OpenROAD-flow-scripts, kit DRC/LVS sign-off and OpenSTA, side by side (reskew/flows/adders.py;
# flow settings in flows/adders/).  Writes reports/adders.md.  Needs FLOW_HOME, PDK_ROOT, PYTHON_EXE.
.PHONY: adders

adders: venv
	$(PY) -m reskew.flows.adders --report reports/adders.md \
	  --run-line "run: \`make adders\` at commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)$$(git diff --quiet HEAD 2>/dev/null || echo ' plus uncommitted changes'), $$(date -u +%F)"

# `make adders-pex`: both routed adders (from `make adders`, run first when their GDS is missing) flattened,
# extracted with kpex 2.5D and simulated in ngspice: delay, energy per evaluate/reset window, standby leakage,
# the noise k-sweep of the gates, and an independent check of every figure (reskew/flows/adders_pex.py).
# Writes the extraction part of reports/adders.md and reports/adders_pex.json.  Not in `make test`: it takes
# tens of minutes (the CI reads the committed report: tests/test_adders_pex.py).
.PHONY: adders-pex
ADDER_GDS := $(foreach k,ms kit,build/adders/$(k)/orfs/results/ihp-sg13g2/adder16_$(k)/base/6_final.gds)

$(ADDER_GDS) &:
	$(MAKE) adders

adders-pex: venv $(ADDER_GDS)
	PDK=ihp-sg13g2 $(PY) -m reskew.flows.adders_pex --report \
	  --run-line "run: \`make adders-pex\` at commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)$$(git diff --quiet HEAD 2>/dev/null || echo ' plus uncommitted changes'), $$(date -u +%F)"
