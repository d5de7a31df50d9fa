PYTHON = python3
PYTHON_EXE ?= python3
CONFIGS = $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

.PHONY: test layout extract signoff ci divide pending clean

test:
	$(PYTHON) -m pytest -q tests

layout:
	$(PYTHON_EXE) layout/slate_core.py

# The divider decks take every drawn cell but the bench's own from build/extracted.
extract: layout
	signoff extract signoff/slate_core.toml slate_mixer_cell slate_trim_bank

signoff: extract
	signoff run signoff/slate.toml

# Every configuration runs even after one fails, and the last failing status is returned.
ci: test extract
	@if [ -z "$(CONFIGS)" ]; then echo "error: no signoff configuration in signoff/" >&2; exit 1; fi
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=$$?; \
	done; \
	echo; \
	echo "Pending rows (signoff/pending):"; \
	cat signoff/pending || status=1; \
	exit $$status

divide: extract
	signoff sim signoff/slate.toml divide_28g --corner tt --samples 0

pending:
	cat signoff/pending

clean:
	rm -rf build
