# tolfuse
PYTHON ?= python3
CONFIG := signoff/tolfuse.toml
CORNERS := tt ss ff slown_cold slowp_cold
CORNER ?= tt
MODE ?= normal

GDS := build/gds/tolfuse_array.gds
EXTRACTED := build/extracted/tolfuse_array.spice
NETLIST := build/netlist/tolfuse_array.spice
TESTER := build/sim/write_read_tester.vvp

.PHONY: all setup netlist sim signoff test read threshold crossings array-gds trim-yield clean check-corner check-mode

all: netlist sim

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

netlist: $(NETLIST)

# drawn array, its extraction, and the array netlist with bench links from that extraction
$(GDS): layout/tolfuse_array.py
	$(PYTHON) layout/tolfuse_array.py --output $@

$(EXTRACTED): $(GDS) cells/tolfuse_array.spice cells/tolfuse_cell.spice signoff/tolfuse_array.toml
	signoff extract signoff/tolfuse_array.toml tolfuse_array

$(NETLIST): $(EXTRACTED) benches/models/link.spice tolfuse/netlist.py
	$(PYTHON) -m tolfuse.netlist --extracted $(EXTRACTED) --output $@

sim: $(TESTER)

$(TESTER): benches/write_read_tester.sv rtl/tolfuse_seq.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# sign-off, whole: the drawn array, then the macro; both run even if the first fails
signoff: setup all
	@status=0; \
	signoff run signoff/tolfuse_array.toml || status=1; \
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

# each block's shortest bench at the crossing corners, outside CI; writes doc/crossings.rst
crossings: setup all
	$(PYTHON) -m tolfuse.crossings

# drawn array: GDS, its picture in doc/, then the analog sign-off
array-gds: setup $(GDS)
	$(PYTHON) layout/plot_array.py --gds $(GDS) --output doc/array_layout.png
	signoff run signoff/tolfuse_array.toml

trim-yield:
	@echo "error: 'make $@' is not built yet; it stands in signoff/pending" >&2; exit 1

clean:
	rm -rf build
