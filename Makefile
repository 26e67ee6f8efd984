# topvcoq: build, tests, benches and sign-off
PYTHON ?= python3
CONFIG := signoff/topvcoq.toml
CORNER ?= tt
BENCHES := conversion enable_phase code linearity settling noise startup track ring_block bias_block
CORNERS := tt,ss_1v62_m40,ss_1v98_85,ff_1v62_m40,ff_1v98_85
CROSSINGS := sf_1v62_m40,fs_1v62_m40,sf_1v98_85,fs_1v98_85,ss_lowrc_1v62_m40,ss_lowrc_1v98_85,ff_highrc_1v62_m40,ff_highrc_1v98_85
VVP := build/logic/topvcoq_logic.vvp
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: setup logic layout layout-png test signoff lock $(BENCHES) deviation
.PHONY: sweep-ring sweep-track sweep-mismatch sweep-enable sweep-crossings plots cpu-times clean

setup: logic layout
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

logic: $(VVP)

$(VVP): $(wildcard rtl/*.sv)
	mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ $^

# the drawn blocks, and the core's picture for the documents
layout: build/layout/vco_core.gds build/layout/bias.gds build/layout/phase_buffer.gds

build/layout/vco_core.gds: layout/vco_core.tcl
	$(MAGIC) layout/vco_core.tcl

build/layout/bias.gds: layout/bias.tcl
	$(MAGIC) layout/bias.tcl

build/layout/phase_buffer.gds: layout/phase_buffer.tcl
	$(MAGIC) layout/phase_buffer.tcl

layout-png: doc/images/vco_core_layout.png doc/images/bias_layout.png doc/images/phase_buffer_layout.png

doc/images/%_layout.png: build/layout/%.gds layout/render_png.py
	klayout -zz -r layout/render_png.py -rd gds=$< -rd png=$@

test: setup
	$(PYTHON) -m pytest -q tests

# the whole sign-off, every configuration in signoff/
# at most two runs side by side, as on a two-core machine: the start-up bench at tt took 53 s alone,
# 59 s beside one other run and 71 s beside three (design-time runs with the extracted blocks, 8 cores,
# 2026-12-21), and the CPU time is what a two-core machine pays for
JOBS := $(shell n=$$(nproc); echo $$(( n < 2 ? n : 2 )))

signoff: setup
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run -j $(JOBS) $$config || exit 1; \
	done

lock:
	signoff lock

# one bench at one corner while designing: make code CORNER=ss_1v62_m40
$(BENCHES): setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

deviation: setup
	signoff sim signoff/vco_core.toml deviation --corner $(CORNER)

# sweeps that CI does not run; their results are recorded in doc/sweeps.rst
sweep-ring: setup
	signoff sim $(CONFIG) ring_block --corner $(CORNERS)

sweep-track: setup
	signoff sim $(CONFIG) track --corner ss_1v62_m40 --at vdd=1.62,1.68,1.74,1.80,1.86,1.92,1.98

sweep-mismatch: setup
	signoff sim $(CONFIG) code --corner tt --samples 30

sweep-enable: setup
	signoff sim $(CONFIG) enable_phase --corner $(CORNERS) --at en_lead=1e-9,25e-9,100e-9,175e-9

# each block's shortest bench at the crossings of the specification's ranges, and the whole
# circuit at a supply between the locked ones; the second command runs when the first fails, and
# the target fails when either does
sweep-crossings: setup
	status=0; \
	signoff sim sweeps/crossings.toml bias_block track ring_block settling linearity startup \
	  --corner $(CROSSINGS) --out build/signoff/crossings || status=1; \
	signoff sim sweeps/crossings.toml conversion code --corner tt_1v74_27 \
	  --out build/signoff/crossings-1v74 || status=1; \
	exit $$status

# plots of the main curves from the last runs of linearity, settling and startup
plots:
	$(PYTHON) -m measure.plots build/signoff doc/images

# cpu time of each bench at one corner, written to doc/cpu_times.rst
cpu-times: setup
	$(PYTHON) tools/cpu_times.py $(CONFIG) $(CORNER) doc/cpu_times.rst

clean:
	rm -rf build
