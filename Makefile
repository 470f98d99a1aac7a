# tolfuse
PYTHON ?= python3
CONFIG := signoff/tolfuse.toml
CORNERS := tt ss ff slown_cold slowp_cold
CORNER ?= tt
MODE ?= normal

GDS := build/gds/tolfuse_array.gds
EXTRACTED := build/extracted/tolfuse_array.spice
NETLIST := build/netlist/tolfuse_array.spice
PERIPHERY_GDS := build/gds/tolfuse_load.gds build/gds/tolfuse_sa.gds build/gds/tolfuse_ref.gds
TESTER := build/sim/write_read_tester.vvp

.PHONY: all setup netlist sim signoff test read threshold crossings view-timing characterise array-gds periphery-gds trim-yield seq-flow boot-flow datasheet clean check-corner check-mode

all: netlist sim

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

netlist: $(NETLIST)

# drawn array, its extraction, and the array netlist with bench links from that extraction
$(GDS): layout/tolfuse_array.py layout/drawing.py
	$(PYTHON) layout/tolfuse_array.py --output $@

# drawn periphery blocks, one script each; the strips take the column pitch from the array script
build/gds/tolfuse_%.gds: layout/tolfuse_%.py layout/drawing.py layout/tolfuse_array.py
	$(PYTHON) layout/tolfuse_$*.py --output $@

$(EXTRACTED): $(GDS) cells/tolfuse_array.spice cells/tolfuse_cell.spice signoff/tolfuse_array.toml
	signoff extract signoff/tolfuse_array.toml tolfuse_array

$(NETLIST): $(EXTRACTED) benches/models/link.spice tolfuse/netlist.py
	$(PYTHON) -m tolfuse.netlist --extracted $(EXTRACTED) --output $@

sim: $(TESTER)

$(TESTER): benches/write_read_tester.sv rtl/tolfuse_seq.sv rtl/tolfuse_boot.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# sign-off, whole: the drawn array, the drawn periphery, the view against the circuit,
# then the macro; each runs even if one before it fails
signoff: setup all $(PERIPHERY_GDS)
	@status=0; \
	signoff run signoff/tolfuse_array.toml || status=1; \
	signoff run signoff/tolfuse_periphery.toml || status=1; \
	signoff run signoff/tolfuse_view.toml || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

test: setup all
	$(PYTHON) -m pytest -q tests

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "error: unknown corner '$(CORNER)'; corners are: $(CORNERS)" >&2; exit 2;; esac

# one bench at one corner, optionally at another VDD or temperature
AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

read: check-corner setup all
	signoff sim $(CONFIG) read --corner $(CORNER) $(AT)

check-mode:
	@case "$(MODE)" in normal|verify) ;; *) echo "error: unknown mode '$(MODE)'; modes are: normal verify" >&2; exit 2;; esac

threshold: check-mode check-corner setup all
	signoff sim $(CONFIG) $(MODE)_threshold --corner $(CORNER) $(AT)

# model parameters from block simulations at every corner, with latch mismatch and
# held-input noise; writes tolfuse/model_corners.json
characterise: setup all
	signoff sim $(CONFIG) model_characterise --corner $(shell echo $(CORNERS) | tr ' ' ,) -j 4 --out build/characterise
	$(PYTHON) -m tolfuse.characterise collect build/characterise --output tolfuse/model_corners.json

# each block's shortest bench at the crossing corners, outside CI; writes doc/crossings.rst
crossings: setup all
	$(PYTHON) -m tolfuse.crossings

# the view's timing against the circuit's at the five corners and the six crossings,
# outside CI; the figures are in build/view_timing/spec/table.md
VIEW_CORNERS := tt,ss,ff,slown_cold,slowp_cold,ss_cold,ff_hot_low,sf_hot,fs_hot,ss_res_low,ff_res_high
view-timing: setup all $(PERIPHERY_GDS)
	signoff sim signoff/tolfuse_view.toml view_timing --corner $(VIEW_CORNERS) --samples 0 -j 2 --out build/view_timing

# drawn array: GDS, its picture in doc/, then the analog sign-off
array-gds: setup $(GDS)
	$(PYTHON) layout/plot_array.py --gds $(GDS) --output doc/array_layout.png
	signoff run signoff/tolfuse_array.toml

# drawn periphery: the three blocks' GDS, their picture beside the array in doc/, then
# their analog sign-off
periphery-gds: setup $(GDS) $(PERIPHERY_GDS)
	$(PYTHON) layout/plot_periphery.py --gds build/gds --output doc/periphery_layout.png
	signoff run signoff/tolfuse_periphery.toml

# the model's Monte Carlo of the program-verify procedure; writes doc/trim_yield.rst
trim-yield: setup
	$(PYTHON) -m tolfuse.trim_yield --output doc/trim_yield.rst

# datasheet curves and table from a whole sign-off run, with two sweeps of its own and
# the margin searches of make margins; RUN names that sign-off run in the table
VALUES ?= build/signoff/tolfuse/spec/values.csv
datasheet: setup all
	@[ -n "$(RUN)" ] || { echo "error: set RUN to the sign-off run that made $(VALUES)" >&2; exit 2; }
	signoff sim $(CONFIG) verify_threshold --corner tt --at temp=-40,27,125 --samples 0 --out build/datasheet/temperature
	signoff sim $(CONFIG) program --corner ss,tt,ff --at vpgm=4.75,5.0,5.25 --samples 0 --out build/datasheet/supply
	$(PYTHON) -m tolfuse.datasheet --values $(VALUES) --temperature build/datasheet/temperature/spec/values.csv \
		--supply build/datasheet/supply/spec/values.csv --margins build/margins/corners --run "$(RUN)" --output doc

# verify margin searches at ss, tt and ff against their formula, outside CI;
# writes doc/margins.rst, also when a row is missed
MARGIN_CORNERS := ss,tt,ff
.PHONY: margins
margins: setup all
	@rm -rf build/margins/corners; status=0; \
	signoff sim $(CONFIG) margins --corner $(MARGIN_CORNERS) --samples 0 -j 2 --out build/margins/corners || status=1; \
	$(PYTHON) -m tolfuse.margins document build/margins/corners --corners $(MARGIN_CORNERS) --config $(CONFIG) \
		--output doc/margins.rst || status=1; \
	exit $$status

# sequencer through the stock OpenROAD flow, timed at the slow and fast Liberty corners
seq-flow: setup
	$(PYTHON) -m tolfuse.seq_flow --work build/seq_flow

# power-up reader through the same flow, as a design of its own
boot-flow: setup
	$(PYTHON) -m tolfuse.seq_flow --design boot --work build/boot_flow

clean:
	rm -rf build
