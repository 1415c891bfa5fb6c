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
all: ctrl cdac layout

# The CDAC's netlists are typed out by their generator
CDAC_NETLISTS := ip/cdac.spice ip/cdac_array.spice ip/cdac_switch.spice
cdac: $(CDAC_NETLISTS)
$(CDAC_NETLISTS) &: tools/gen_cdac.tcl
	tclsh tools/gen_cdac.tcl ip

# Drawn blocks from the kit's Magic generators. Magic exits 0 after a script error,
# so the GDS is removed first and must exist afterwards.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := gilbert_core cdac_array
.PHONY: layout
layout: $(DRAWN:%=build/layout/%.gds)
build/layout/gilbert_core.gds: ip/gilbert_core.spice
build/layout/cdac_array.gds: ip/cdac_array.spice
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@command -v magic >/dev/null || { echo "error: magic not found" >&2; exit 1; }
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { cat build/layout/$*.log >&2; echo "error: magic wrote no $@" >&2; exit 1; }

# Measurement code, known-answer tests
test:
	tclsh tests/run.tcl

# Every configuration in signoff/, each run whole and all at once, so the drawn blocks'
# short runs take cores that the channel's last long frames leave idle. Each verdict must
# be PASS, or OPEN with every failure on the pending list.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: all
	@mkdir -p build
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		{ signoff run $$config > build/signoff-$$name.log 2>&1 || true; } & \
	done; \
	wait; \
	status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		cat build/signoff-$$name.log; \
		verdict=$$(tail -n 1 build/signoff-$$name.log); \
		case "$$verdict" in \
			"SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
			*) echo "error: $$config ended \"$$verdict\"" >&2; status=1 ;; \
		esac; \
	done; \
	for config in $(CONFIGS); do \
		echo "$$config: $$(tail -n 1 build/signoff-$$(basename $$config .toml).log)"; \
	done; \
	exit $$status

check: all test signoff

# Control logic through the stock OpenROAD flow on ihp-sg13g2, routed, with its figures (build/flow)
.PHONY: flow
flow:
	bash flow/run.sh

# Datasheet plots in doc/ from a sign-off run folder (needs gnuplot, which tools/plots.sh installs)
PLOT_RUN ?= build/signoff/dahcorr
PLOT_MODEL ?= $(PLOT_RUN)
.PHONY: plots
plots:
	@test -n "$(LABEL)" || { echo "error: give LABEL=..., the run's name for the captions" >&2; exit 1; }
	tools/plots.sh $(PLOT_RUN) "$(LABEL)" $(PLOT_MODEL)

# Converter DNL and INL from the model over a fine X ramp in both ranges, with ideal bit
# weights and those of each corner of a cdac_array sign-off run (needs gnuplot, which
# tools/plots.sh installs)
DNL_RUN ?= build/signoff/cdac_array
.PHONY: dnl
dnl:
	tclsh tools/dnl.tcl --run $(DNL_RUN) $(if $(LABEL),--label "$(LABEL)")

# One frame at typical with a default input, code printed
frame: all
	signoff sim signoff/dahcorr.toml frame --corner tt

clean:
	rm -rf build
