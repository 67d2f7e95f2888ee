JOBS ?= $(shell nproc)
BUSARC = target/release/busarc
CORNERS ?= tt,ss,ff
CELLS = sg13g2_dfrbp_1,sg13g2_dfrbp_2,sg13g2_sdfrbpq_1,sg13g2_dlhq_1,sg13g2_dllrq_1,sg13g2_slgcp_1

.PHONY: test build characterise refit signoff pending histograms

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

histograms:
	$(BUSARC) histograms --signoff build/signoff/busarc --out build/report --corners $(CORNERS)
