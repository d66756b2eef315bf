# ------------------------------------------------------------------------------
# Makefile   build, main job and tests of the islqcam macro
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/islqcam.toml

.PHONY: all core stimulus macro test signoff clean

all: core stimulus

# generated sources
core:
	$(PYTHON) scripts/make_core.py cells/islqcam_core.sp

stimulus:
	$(PYTHON) -m islqcam.stimulus --out benches/stimulus

# main job: the whole macro at typical
macro: all
	signoff sim $(CONFIG) macro --corner typ

# tests and sign-off
test: all
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
