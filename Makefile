include rtl/build.mk

.PHONY: test
test: cosim
	python3 -m pytest -q tests
