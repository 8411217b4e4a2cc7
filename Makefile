CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
TT_BENCHES := linearity settle psrr supply stability function disturb

.PHONY: all tt generated test unit signoff blocks clean

all: tt

# WHOLE DAC AT TT
tt:
	signoff sim signoff/blatap.toml $(TT_BENCHES) --corner tt --samples 0 --out build/tt -j $(JOBS)

# GENERATED NETLISTS AND STIMULI
generated:
	python3 scripts/gen_netlists.py
	python3 scripts/gen_stimulus.py
	python3 tests/cases/make_cases.py
	git diff --exit-code -- circuits benches tests/cases

test: generated unit signoff

unit:
	python3 -m unittest discover -s tests -t .

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done

# BLOCK BENCHES AT THE FOUR CORNERS
blocks:
	signoff sim signoff/blatap.toml iso_block obuf_block --corner tt,ss_cold,ss_hot,ff_cold --out build/blocks -j $(JOBS)

clean:
	rm -rf build
