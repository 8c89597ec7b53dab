# SC low-pass filter and SAR driver

VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

RTL_VVP := build/rtl/mode_control.vvp

.PHONY: all filter test pytest signoff sizing rtl clean

all: filter

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

$(RTL_VVP): rtl/mode_control.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/mode_control.sv

rtl: $(RTL_VVP)

# whole filter at typical: corner frequency and 1 kHz gain
filter: $(VENV)/done $(RTL_VVP)
	signoff sim signoff/sc_filter.toml corner --corner tt --samples 0
	signoff sim signoff/sc_filter.toml tone --corner tt --samples 0

sizing: $(VENV)/done
	$(PYTHON) design/size_opamp.py

pytest: $(VENV)/done
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/done $(RTL_VVP)
	signoff run signoff/sc_filter.toml

test: pytest signoff

clean:
	rm -rf build
