# reskew build plumbing.  No host-specific CPU tuning flags (gcc 12.2 miscompiles with them on some hosts).
PYTHON_BASE ?= /root/.pyenv/versions/3.12.1/bin/python3.12
VENV        := .venv
PY          := $(VENV)/bin/python
UV          := $(VENV)/bin/uv
UV_VERSION  := 0.13.15
IHP_GDSFACTORY := ihp-gdsfactory==2.0.1

.PHONY: venv lib test clean lock

venv: $(VENV)/.stamp

# Byte-code is compiled at install: with PYTHONDONTWRITEBYTECODE set (as on this machine) every Python process
# would otherwise compile what it imports (measured: a kpex run 5.5 s -> 2.7 s without its LVS step).
$(VENV)/.stamp: pyproject.toml requirements.lock
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install -q uv==$(UV_VERSION)
	$(UV) pip install --python $(PY) --compile-bytecode -r requirements.lock
	$(UV) pip install --python $(PY) --compile-bytecode --no-deps $(IHP_GDSFACTORY)
	$(UV) pip install --python $(PY) --no-deps -e .
	$(PY) -m compileall -q reskew
	touch $@

# Regenerate the fully pinned lock file from pyproject.toml (needs the venv's uv).
lock: $(UV)
	$(UV) pip compile pyproject.toml --python-version 3.12 -o requirements.lock

$(UV):
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install -q uv==$(UV_VERSION)

lib: venv
	$(VENV)/bin/reskew lib
	$(VENV)/bin/reskew verify --report reports/cells.md
	$(VENV)/bin/reskew lib --views all

# pytest's own exit status is recorded in build/pytest.rc (make itself
# would turn any failure into 2); .ci/run exits with it.
test: venv
	@mkdir -p build; rm -f build/pytest.rc
	$(PY) -m pytest -q --durations=30 tests; rc=$$?; echo $$rc > build/pytest.rc; exit $$rc

clean:
	rm -rf build/

include flows/block.mk
