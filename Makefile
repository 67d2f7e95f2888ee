JOBS ?= $(shell nproc)
PYTHON ?= python3
BUSARC = target/release/busarc
SAMPLE = sg13g2_dfrbp_1
GATE = sg13g2_slgcp_1
GATE_BUILD = build/gate
CELLS = sg13g2_dfrbp_1,sg13g2_dfrbp_2,sg13g2_sdfrbpq_1,sg13g2_dlhq_1,sg13g2_dllrq_1,sg13g2_slgcp_1,sg13g2_lgcp_1
CORNERS = tt ss ff

.PHONY: test release build sample full refit pending pending-gate drive wires wires-release wire-units paths paths-full signoff signoff-release histograms histograms-release

# CI proves the sample cell in full at every kit corner and the clock gate at tt; the release proves every cell.
test: build sample pending pending-gate drive wire-units wires paths signoff histograms
	@echo "== signoff/pending"
	@cat signoff/pending

release: build full pending drive wire-units wires-release paths paths-full signoff-release histograms-release
	@echo "== signoff/pending"
	@cat signoff/pending

build:
	cargo fmt --check
	cargo build --release --locked
	cargo test --release --locked

# signoff judges every cell of a configuration at every corner, so the clock gate
# at tt alone has its own build folder and only the rebuilt check reads its library.
sample:
	for corner in $(CORNERS); do $(BUSARC) run --cells $(SAMPLE) --corner $$corner -j $(JOBS) || exit 1; done
	$(BUSARC) run --cells $(GATE) --corner tt --build $(GATE_BUILD) -j $(JOBS)

full:
	for corner in $(CORNERS); do $(BUSARC) run --cells $(CELLS) --corner $$corner -j $(JOBS) || exit 1; done

# Everything after the netlists at tt, for a netlist changed in build/netlists.
refit:
	$(BUSARC) characterise --cells $(SAMPLE) --corner tt -j $(JOBS)

pending:
	for corner in $(CORNERS); do $(BUSARC) pending --report build/report/$$corner.json --pending signoff/pending || exit 1; done

pending-gate:
	$(BUSARC) pending --report $(GATE_BUILD)/report/tt.json --pending signoff/pending

# R0 of the Q fall at ss over tt against the ratio of the output stage's DC drive
drive:
	$(BUSARC) drive --cell $(SAMPLE) --arc 'CLK->Q' --edge fall --corners tt,ss --reports build/report

# The shift register on each corner's library; the whole design in the release.
# A cell that the pending list leaves out of a corner leaves the whole design unmapped there.
paths:
	for corner in $(CORNERS); do $(BUSARC) paths --lib build/lib/$$corner/busarc_$$corner.lib --design shift --out build/paths || exit 1; done

paths-full:
	for corner in $(CORNERS); do $(BUSARC) paths --lib build/lib/$$corner/busarc_$$corner.lib --design full --out build/paths --pending signoff/pending --corner $$corner || exit 1; done

signoff:
	signoff run signoff/busarc.toml

signoff-release:
	signoff run signoff/busarc.toml -D variant=release

histograms:
	$(BUSARC) histograms --signoff build/signoff/busarc-ci --out build/report

histograms-release:
	$(BUSARC) histograms --signoff build/signoff/busarc-release --out build/report

# per-unit wire R and C against sympy, after the release build
wire-units:
	$(PYTHON) tests/wire_units.py

# Lines behind sg13g2_dfrbp_1 and sg13g2_dfrbp_2 at tt against 200-section ngspice
# lines: the CI sample of wires/nets.toml, or every net in the release.
wires:
	$(BUSARC) wires check --scope ci -j $(JOBS)

wires-release:
	$(BUSARC) wires check --scope release -j $(JOBS)
