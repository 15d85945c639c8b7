# Nagmira build and test

PYTHON ?= python3
MODE ?= fast
CORNER ?= tt
VDD ?=
TEMP ?=
TMPDIR := /tmp
export TMPDIR

MODES := fast low
CORNERS := tt ss ff sf fs
MODE_fast := 1
MODE_low := 0

.PHONY: all lut size sizes size-commit rtl synth sim logic test signoff clean check-mode check-corner

all: lut sizes rtl synth

check-mode:
	@case " $(MODES) " in *" $(MODE) "*) ;; *) echo "error: unknown MODE '$(MODE)', use one of: $(MODES)" >&2; exit 2 ;; esac

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "error: unknown CORNER '$(CORNER)', use one of: $(CORNERS)" >&2; exit 2 ;; esac

# Characterise the devices at every corner
lut:
	$(PYTHON) -m sizer.lut --out build/lut

# Size the preamp, fast mode writing the rebuilt netlist and low mode checking the committed one
size: check-mode
	mkdir -p build/size
	$(PYTHON) -m sizer.size --mode $(MODE) --lut build/lut $(if $(filter fast,$(MODE)),--out build/size/preamp.spice) --report build/size/sizer_$(MODE).txt

# Size in both modes
sizes:
	$(MAKE) size MODE=fast
	$(MAKE) size MODE=low

# Regenerate the committed preamp and its reports
size-commit:
	$(PYTHON) -m sizer.size --mode fast --lut build/lut --out ip/preamp.spice --report doc/sizer_fast.txt
	$(PYTHON) -m sizer.size --mode low --lut build/lut --report doc/sizer_low.txt

# Compile the sequencer for d_cosim
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Map the sequencer to kit cells
synth: build/synth/sequencer.spice

build/synth/sequencer.spice: rtl/sequencer.sv synth/sequencer.tcl synth/spice_netlist.py
	mkdir -p build/synth
	yosys -q -c synth/sequencer.tcl

# Run the macro pattern at one corner
sim: check-mode check-corner rtl
	signoff sim signoff/nagmira.toml macro --corner $(CORNER) --at mode=$(MODE_$(MODE)) $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

# Run the sequencer's logic tests in Icarus
logic: synth
	$(PYTHON) tests/logic/run_logic.py all
	$(PYTHON) tests/logic/run_logic.py --netlist all

# Run what CI runs
test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/nagmira.toml

clean:
	rm -rf build
