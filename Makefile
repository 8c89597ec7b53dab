# SC low-pass filter and SAR driver

VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

RTL_VVP := build/rtl/mode_control.vvp
CORNER ?= tt
NOISE_SPLIT := build/noise_split/$(CORNER)

.PHONY: all filter test pytest signoff sizing rtl layout layout-picture clean droop crossings flow response datasheet-plots noise-split long-tone biquad-crossings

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
filter: $(VENV)/done $(RTL_VVP) layout
	signoff sim signoff/sc_filter.toml corner --corner tt --samples 0
	signoff sim signoff/sc_filter.toml tone --corner tt --samples 0

sizing: $(VENV)/done
	$(PYTHON) design/size_opamp.py

# drawn blocks, and their pictures for the documents
layout:
	$(PYTHON_EXE) layout/opamp.py build/layout/opamp.gds ip/opamp.spice
	$(PYTHON_EXE) layout/sc_network.py build/layout/sc_network.gds ip/sc_network.spice
	$(PYTHON_EXE) layout/bias.py build/layout/bias.gds ip/bias.spice

layout-picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/opamp.gds doc/opamp_layout.png
	$(PYTHON_EXE) layout/picture.py build/layout/sc_network.gds doc/sc_network_layout.png
	$(PYTHON_EXE) layout/picture.py build/layout/bias.gds doc/bias_layout.png

pytest: $(VENV)/done
	$(PYTHON) -m pytest -q tests

# every configuration runs, and any one failing fails the target
signoff: $(VENV)/done $(RTL_VVP) layout
	status=0; \
	signoff run signoff/opamp.toml || status=1; \
	signoff run signoff/sc_network.toml || status=1; \
	signoff run signoff/bias.toml || status=1; \
	signoff run signoff/sc_filter.toml || status=1; \
	signoff run signoff/sc_biquad.toml || status=1; \
	exit $$status

test: pytest signoff

# held-output droop at the 85 C corners, both ends of the output range
droop: $(RTL_VVP) layout
	signoff sim benches/crossings.toml droop --corner ss_hot,fs_hot,ff_hot --samples 0 --at level=0.65,1.15 -j 2

# distortion of a 0.6 Vpp tone over 2000 samples, recorded in doc/long_tone.md
long-tone: $(VENV)/done $(RTL_VVP) layout
	signoff sim benches/crossings.toml long_tone --corner ss_hot,tt --samples 0 -j 2

# each block's shortest bench once at every crossing, recorded in doc/crossings.md
crossings: $(VENV)/done $(RTL_VVP) layout
	$(PYTHON) benches/crossings.py

# the biquad's tone and settling at the hot fast-PMOS crossings, recorded in doc/biquad_crossings.md
biquad-crossings: $(VENV)/done $(RTL_VVP) layout
	$(PYTHON) benches/crossings.py --product biquad

# the tone's gain at typical from 1 kHz to a third of the sample rate, for the datasheet
response: $(VENV)/done $(RTL_VVP) layout
	signoff sim signoff/sc_filter.toml tone --corner tt --samples 0 -j 2 \
		--at tone_hz=1000,2000,5000,10000,20000,25000,33333.333333333333

# shares of the noise bench's held and phase-1 noise by block, section and device, at one corner
noise-split: $(VENV)/done layout
	signoff sim benches/crossings.toml noise --corner $(CORNER) --samples 0 --out $(NOISE_SPLIT)/noise
	signoff sim benches/crossings.toml noise_split --corner $(CORNER) --samples 0 --out $(NOISE_SPLIT)/split
	$(PYTHON) benches/noise_split.py $(NOISE_SPLIT)/split/spec/noise_split/$(CORNER) \
		$(NOISE_SPLIT)/noise/spec/noise/$(CORNER)/run.log

# datasheet plots from a whole sign-off run and a response run, each named on its plots, and the biquad's from a
# whole biquad run when BIQUAD is given
datasheet-plots: $(VENV)/done
	$(PYTHON) doc/plot_datasheet.py "$(RUN)" "$(RUN_NAME)" --response "$(RESPONSE)" "$(RESPONSE_NAME)" \
		$(if $(BIQUAD),--biquad "$(BIQUAD)" "$(BIQUAD_NAME)")

# controller through the stock ORFS flow on sky130hd, outputs in build/flow
flow:
	bash flow/run_flow.sh

clean:
	rm -rf build
