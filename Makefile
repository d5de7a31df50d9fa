PYTHON = python3
PYTHON_EXE ?= python3
CONFIGS = $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

.PHONY: test layout extract signoff ci divide crossings compare sweeps taps pending clean

test:
	$(PYTHON) -m pytest -q tests

layout:
	$(PYTHON_EXE) layout/slate_core.py

# The divider decks take every drawn cell but the bench's own from build/extracted.
extract: layout
	signoff extract signoff/slate_core.toml slate_mixer_cell slate_trim_bank

signoff: extract
	signoff run signoff/slate.toml

# The configurations run side by side, each into its own log, which is printed whole when
# it ends. Every one runs even after another fails, and the last failing status is returned.
ci: test extract
	@if [ -z "$(CONFIGS)" ]; then echo "error: no signoff configuration in signoff/" >&2; exit 1; fi
	@mkdir -p build/ci
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
		signoff run $$config > build/ci/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=$$?; done; \
	for config in $(CONFIGS); do \
		echo; echo "== signoff run $$config"; cat build/ci/$$(basename $$config .toml).log || status=1; \
	done; \
	echo; \
	echo "Pending rows (signoff/pending):"; \
	cat signoff/pending || status=1; \
	exit $$status

divide: extract
	signoff sim signoff/slate.toml divide_28g --corner tt --samples 0

# Each block's shortest bench at the corner crossings, outside CI. slow_cold is also one of CI's corners.
CROSSINGS = slow_cold fast_hot_low ss_bcs_hot ff_wcs_cold slow_devices_fast_passives_hot fast_devices_slow_passives_cold
CROSSING_BENCHES = bias_loop filter loop_gain quiescent divide_28g

crossings: extract
	@mkdir -p build/crossings
	@status=0; \
	for corner in $(CROSSINGS); do \
		for bench in $(CROSSING_BENCHES); do \
			log=build/crossings/$$bench.$$corner.txt; \
			signoff sim crossings/slate_crossings.toml $$bench --corner $$corner --samples 0 \
				--out build/crossings/run.$$bench.$$corner > $$log 2>&1 \
				|| { status=$$?; echo "$$bench $$corner: signoff sim exit $$status (a row missed or the bench failed)" >> $$log; }; \
			grep -E "^($$bench $$corner:|row |error)" $$log; \
		done; \
	done; \
	exit $$status

# The tail candidates at tt and slow_hot, -8, -5 and 0 dBm, outside CI
compare: extract
	@mkdir -p build/compare
	@status=0; \
	for corner in tt slow_hot; do \
		signoff sim studies/tail_compare.toml tail_compare --corner $$corner --samples 0 \
			--out build/compare/run.$$corner > build/compare/$$corner.txt 2>&1 || status=$$?; \
	done; \
	cat build/compare/tt.txt build/compare/slow_hot.txt; \
	exit $$status

# The datasheet's sweeps and filter poles, outside CI, then its curves. Each log starts with the
# command and ends with its exit status, and doc/sweep_tables.py reads them, the run folders and
# the transistors' points of the last whole run (make ci) into doc/*.csv, and the band's lock also
# into doc/band_lock.rst. The model's curves, the longest, run side by side with the rest. A failed
# run becomes a failure row there, and the target fails at the end. Each run replaces only its own
# log, so `make sweeps SWEEPS=` reruns the model's curves and keeps the other logs.
SWEEPS = power:tt power:slow_hot period:tt band:tt filter:tt filter:slow_cold filter:slow_hot filter:fast_cold
CURVES = model_curve:tt model_curve:slow_cold model_curve:slow_hot model_curve:fast_cold

sweeps: extract
	@mkdir -p build/sweeps
	@sweep() { \
		bench=$${1%%:*}; corner=$${1#*:}; config=studies/sweeps.toml; \
		if [ $$bench = filter ]; then config=signoff/slate.toml; fi; \
		command="signoff sim $$config $$bench --corner $$corner --samples 0"; \
		log=build/sweeps/$$bench.$$corner.txt; \
		rm -rf $$log build/sweeps/run.$$bench.$$corner; \
		echo "command: $$command" > $$log; \
		$$command --out build/sweeps/run.$$bench.$$corner >> $$log 2>&1; \
		echo "exit: $$?" >> $$log; \
		grep -E "^($$bench $$corner:|row |error)" $$log; \
	}; \
	pids=""; \
	for run in $(CURVES); do sweep $$run & pids="$$pids $$!"; done; \
	for run in $(SWEEPS); do sweep $$run; done; \
	for pid in $$pids; do wait $$pid; done
	@status=0; \
	$(PYTHON) doc/sweep_tables.py build/sweeps doc || status=1; \
	$(PYTHON) doc/curves.py doc || status=1; \
	exit $$status

# The IF taps' impedances and the quiescent return ratio at tt, outside CI
taps: extract
	signoff sim studies/if_taps.toml if_taps --corner tt --samples 0 --out build/taps

pending:
	cat signoff/pending

clean:
	rm -rf build
