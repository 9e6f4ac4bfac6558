# reskew build plumbing.  No host-specific CPU tuning flags (gcc 12.2 miscompiles with them on some hosts).

# The base Python 3.12, found without any path under a home folder: pyenv's 3.12 where pyenv is on PATH
# (PYENV_ROOT from the environment, else derived from where pyenv itself lies, so an empty HOME works),
# else python3.12 on PATH; resolved to the real interpreter (a pyenv shim that has no 3.12 does not count).
ifeq ($(origin PYTHON_BASE),undefined)
PYTHON_BASE := $(shell \
  if pe=$$(command -v pyenv 2>/dev/null); then \
    root=$${PYENV_ROOT:-}; [ -d "$$root" ] || root=$$(cd "$$(dirname "$$(readlink -f "$$pe")")/.." && pwd); \
    pre=$$(PYENV_ROOT=$$root pyenv prefix 3.12 2>/dev/null) && [ -x "$$pre/bin/python3.12" ] && \
      { echo "$$pre/bin/python3.12"; exit 0; }; \
  fi; \
  python3.12 -c 'import sys; print(sys.executable)' 2>/dev/null)
endif
VENV        := .venv
PY          := $(VENV)/bin/python
UV          := $(VENV)/bin/uv
UV_VERSION  := 0.13.15
IHP_GDSFACTORY := ihp-gdsfactory==2.0.1
SYSPATH     := PATH=/usr/bin:/bin
# What a developer runs: `make test TESTS=tests/test_rules.py` (any pytest arguments).
TESTS       ?= tests
PYTEST      := $(PY) -m pytest -q -p no:cacheprovider --durations=30

# Package caches in build/, so that nothing is written into HOME.  A clean clone starts with an empty cache:
# its first `make venv` downloads every package.
export UV_CACHE_DIR  := $(CURDIR)/build/uv-cache
export PIP_CACHE_DIR := $(CURDIR)/build/pip-cache

.PHONY: venv lib test signoff clean lock python-base

venv: $(VENV)/.stamp

python-base:
	@test -n "$(PYTHON_BASE)" || { echo "make: no Python 3.12: neither pyenv with a 3.12 nor python3.12 on PATH (or set PYTHON_BASE=...)" >&2; exit 1; }

# Byte-code of the installed packages is compiled at install: with PYTHONDONTWRITEBYTECODE set (as on this
# machine) every Python process would otherwise compile what it imports (measured: a kpex run 5.5 s -> 2.7 s
# without its LVS step).  reskew's own byte-code is not written: it would land in the checkout.
# venv (its ensurepip) and pip run with a PATH of the system's folders alone: pip asks `rustc --version`
# for its user-agent, and rustup's rustc proxy (~/.cargo/bin here) would write ~/.rustup/settings.toml.  setuptools' editable build leaves
# reskew.egg-info in the checkout: the installed metadata is in the venv, so it goes.
$(VENV)/.stamp: pyproject.toml requirements.lock | python-base
	$(SYSPATH) $(PYTHON_BASE) -m venv $(VENV)
	$(SYSPATH) $(PY) -m pip install -q uv==$(UV_VERSION)
	$(UV) pip install --python $(PY) --compile-bytecode -r requirements.lock
	$(UV) pip install --python $(PY) --compile-bytecode --no-deps $(IHP_GDSFACTORY)
	$(UV) pip install --python $(PY) --no-deps -e .
	rm -rf reskew.egg-info
	touch $@

# Regenerate the fully pinned lock file from pyproject.toml (needs the venv's uv).
lock: $(UV)
	$(UV) pip compile pyproject.toml --python-version 3.12 -o requirements.lock

$(UV): | python-base
	$(SYSPATH) $(PYTHON_BASE) -m venv $(VENV)
	$(SYSPATH) $(PY) -m pip install -q uv==$(UV_VERSION)

# The views first: reports/cells.md reads the typ Liberty for its Cin column.
lib: venv
	$(VENV)/bin/reskew lib --views all
	$(VENV)/bin/reskew verify --report reports/cells.md

# pytest's own exit status is recorded in build/pytest.rc (make itself would turn any failure into 2);
# .ci/run exits with it (5, no test collected, included).  No byte-code and no .pytest_cache are written
# into the checkout.
test: venv
	@mkdir -p build; rm -f build/pytest.rc
	PYTHONDONTWRITEBYTECODE=1 $(PYTEST) $(TESTS); rc=$$?; echo $$rc > build/pytest.rc; exit $$rc

# The whole suite, also rewriting reports/signoff.md (the only way that committed file is rewritten).  The
# report names the run that made it: the commit checked out (and whether the checkout had changes) and the date.
# (`git describe --dirty`: "-dirty" after the commit when the checkout had changes.)
SIGNOFF_RUN = $(shell git describe --always --dirty --abbrev=7 2>/dev/null || echo "an unknown commit"), $(shell date +%F)
signoff: venv
	@mkdir -p build; rm -f build/pytest.rc
	PYTHONDONTWRITEBYTECODE=1 $(PYTEST) --signoff-report reports/signoff.md --signoff-run "$(SIGNOFF_RUN)" tests; rc=$$?; echo $$rc > build/pytest.rc; exit $$rc

clean:
	rm -rf build/

include flows/block.mk
include flows/adders.mk
