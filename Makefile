JOBS ?= $(shell nproc)
BUSARC = target/release/busarc
CELLS = sg13g2_dfrbp_1,sg13g2_dfrbp_2,sg13g2_sdfrbpq_1,sg13g2_dlhq_1,sg13g2_dllrq_1,sg13g2_slgcp_1
PATHS_CORNERS = tt ss ff
FULL_LIB ?= build/lib/tt/busarc_tt.lib

.PHONY: test build characterise refit signoff pending binary paths paths-full

test: build characterise pending signoff
	@echo "== signoff/pending"
	@cat signoff/pending

build:
	cargo build --release --locked
	cargo test --release --locked

characterise:
	$(BUSARC) run --cells $(CELLS) --corner tt -j $(JOBS)

# Everything after the netlists, for a netlist changed in build/netlists.
refit:
	$(BUSARC) characterise --cells $(CELLS) --corner tt -j $(JOBS)

pending:
	$(BUSARC) pending --report build/report/tt.json --pending signoff/pending

signoff:
	signoff run signoff/busarc.toml

binary:
	cargo build --release --locked

# The shift register on every library of each corner; a corner without one fails.
paths: binary
	@for corner in $(PATHS_CORNERS); do \
		set -- build/lib/$$corner/*.lib; \
		test -f "$$1" || { echo "paths: no library in build/lib/$$corner"; exit 1; }; \
		for lib in "$$@"; do \
			$(BUSARC) paths --lib $$lib --design shift --out build/paths || exit 1; \
		done; \
	done

paths-full: binary
	$(BUSARC) paths --lib $(FULL_LIB) --design full --out build/paths
