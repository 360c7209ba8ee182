# jiarect: build, test and sign off
PYTHON ?= python3
CONFIG := signoff/jiarect.toml
VVP := $(foreach s,0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15,build/rtl/search_w2_s$(s).vvp) build/rtl/search_w16_s8.vvp

.PHONY: all rtl deps test signoff startup plots clean

all: rtl

rtl: $(VVP)

# one compiled logic per wait and start code, for d_cosim
build/rtl/search_w%.vvp: rtl/jiarect_search.sv tests/rtl/search_cosim_top.sv
	mkdir -p $(@D)
	w='$*'; iverilog -g2012 -s search_cosim_top -P search_cosim_top.WAIT_CYCLES=$${w%_s*} \
	  -P search_cosim_top.START_CODE=$${w#*_s} -o $@ $^

# what the measurement code and its tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

test: rtl deps
	bash tests/rtl/run.sh
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

startup: rtl
	signoff sim $(CONFIG) startup --corner tt

plots: rtl
	$(PYTHON) docs/plots.py

clean:
	rm -rf build
