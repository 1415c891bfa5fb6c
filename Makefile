# dahcorr build

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

CTRL_SOURCES := rtl/dahcorr_cosim.sv rtl/dahcorr_ctrl.sv
CTRL_BUILD := build/ctrl

.PHONY: ctrl

# Control logic for d_cosim
ctrl: $(CTRL_BUILD)/dahcorr_ctrl.so

# vlnggen names its library after a source ending in .v and gives a bare ".so" for .sv sources,
# so the one library it leaves is renamed. Its ngspice run exits 0 even when Verilator or g++
# fails, so the library is checked afterwards.
$(CTRL_BUILD)/dahcorr_ctrl.so: $(CTRL_SOURCES)
	@command -v verilator >/dev/null || { echo "error: verilator not found" >&2; exit 1; }
	@command -v ngspice >/dev/null || { echo "error: ngspice not found" >&2; exit 1; }
	rm -rf $(CTRL_BUILD)
	mkdir -p $(CTRL_BUILD)/vlnggen
	cd $(CTRL_BUILD)/vlnggen && ngspice -n vlnggen -- -Wall --top-module dahcorr_cosim --build-jobs 2 \
		$(addprefix $(CURDIR)/,$(CTRL_SOURCES)) > ../vlnggen.log 2>&1 \
		|| { cat ../vlnggen.log >&2; echo "error: ngspice vlnggen failed" >&2; exit 1; }
	@shopt -s nullglob dotglob; libraries=($(CTRL_BUILD)/vlnggen/*.so); \
	if [ $${#libraries[@]} -ne 1 ]; then cat $(CTRL_BUILD)/vlnggen.log >&2; \
		echo "error: ngspice vlnggen built no library" >&2; exit 1; fi; \
	nm -D "$${libraries[0]}" | grep ' T Cosim_setup' >/dev/null \
		|| { echo "error: $${libraries[0]} has no Cosim_setup" >&2; exit 1; }; \
	mv "$${libraries[0]}" $@

.PHONY: all cdac test signoff check frame clean
all: ctrl cdac

# The CDAC netlist is typed out by its generator
cdac: ip/cdac.spice
ip/cdac.spice: tools/gen_cdac.tcl
	tclsh tools/gen_cdac.tcl $@

# Measurement code, known-answer tests
test:
	tclsh tests/run.tcl

# Every row at every corner, with mismatch where a row asks for it
signoff: all
	signoff run signoff/dahcorr.toml

check: all test signoff

# One frame at typical with a default input, code printed
frame: all
	signoff sim signoff/dahcorr.toml frame --corner tt

clean:
	rm -rf build
