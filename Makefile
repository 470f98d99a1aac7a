# tolfuse
PYTHON ?= python3
CONFIG := signoff/tolfuse.toml
CORNERS := tt ss ff slown_cold slowp_cold
CORNER ?= tt
MODE ?= normal

NETLIST := build/netlist/tolfuse_array.spice
TESTER := build/sim/write_read_tester.vvp

.PHONY: all setup netlist sim signoff test read threshold crossings array-gds trim-yield clean check-corner check-mode

all: netlist sim

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

netlist: $(NETLIST)

$(NETLIST): cells/tolfuse_array.spice cells/tolfuse_cell.spice benches/models/link.spice tolfuse/netlist.py
	$(PYTHON) -m tolfuse.netlist --schematic --output $@

sim: $(TESTER)

$(TESTER): benches/write_read_tester.sv rtl/tolfuse_seq.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# sign-off, whole
signoff: setup all
	signoff run $(CONFIG)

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

array-gds trim-yield:
	@echo "error: 'make $@' is not built yet; it stands in signoff/pending" >&2; exit 1

clean:
	rm -rf build
