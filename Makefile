JOBS ?= $(shell nproc)
BUSARC = target/release/busarc

.PHONY: test build characterise signoff pending

test: build characterise pending signoff
	@echo "== signoff/pending"
	@cat signoff/pending

build:
	cargo build --release --locked
	cargo test --release --locked

characterise:
	$(BUSARC) run --cells sg13g2_dfrbp_1 --corner tt -j $(JOBS)

pending:
	$(BUSARC) pending --report build/report/tt.json --pending signoff/pending

signoff:
	signoff run signoff/busarc.toml
