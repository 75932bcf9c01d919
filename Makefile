PYTHON ?= .venv/bin/python
LIBS = hd hdll
# each measurement kind once, and each corner kind: the three-state cell in hd and the combinational
# cell with its when-split arcs in hdll at a fresh and an aged corner, the flop at the aged one
FRESH_AND_AGED = --corner tt_025C_1v80 --corner tt_025C_1v80_nbti25
AGED = --corner tt_025C_1v80_nbti25
NETLISTS = build/netlists.done
RUNTIME = reports/runtime.md
LIBRARY_RUNTIME = reports/library_runtime.md
export TMPDIR ?= /tmp

.PHONY: venv netlists refine refine-constraints characterise commit-liberty library test sample check-vth check-read \
	check-disable check-constraints path three-state signoff check

venv: .venv/done

.venv/done: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet -e ".[test]"
	touch $@

# NETLISTS

netlists: $(NETLISTS)

$(NETLISTS): .venv/done $(wildcard frayguard/*.py) signoff/hd.limits.toml signoff/hdll.limits.toml
	$(PYTHON) -m frayguard netlists
	touch $@

# WHOLE LIBRARY

refine: $(NETLISTS)
	$(PYTHON) -m frayguard refine $(foreach lib,$(LIBS),--lib $(lib))

refine-constraints: $(NETLISTS)
	$(PYTHON) -m frayguard refine-constraints $(foreach lib,$(LIBS),--lib $(lib))

characterise: $(NETLISTS)
	$(foreach lib,$(LIBS),$(PYTHON) -m frayguard characterise --lib $(lib) --corner all &&) true

commit-liberty: $(NETLISTS)
	$(foreach lib,$(LIBS),$(PYTHON) -m frayguard liberty --lib $(lib) --commit &&) true

library: venv
	@printf '# Library run times\n\nWritten by make library, started %s on %s cores (nproc).\n\n| step | seconds |\n|---|---|\n' \
	  "$$(date -u '+%Y-%m-%d %H:%M UTC')" "$$(nproc)" > $(LIBRARY_RUNTIME)
	@start=$$(date +%s); \
	for step in netlists refine refine-constraints characterise commit-liberty check-vth check-read check-disable \
	    check-constraints path three-state; do \
	  begin=$$(date +%s); \
	  $(MAKE) --no-print-directory $$step || exit 1; \
	  printf '| %s | %d |\n' $$step $$(( $$(date +%s) - begin )) >> $(LIBRARY_RUNTIME); \
	done; \
	printf '| total | %d |\n' $$(( $$(date +%s) - start )) >> $(LIBRARY_RUNTIME)

# CHECKS

# the tests in two processes, since each test's ngspice run takes one core; the first list holds
# about half the run time of the whole
TESTS_FIRST = $(addprefix tests/test_,$(addsuffix .py,assemble characterise constraint_check constraint_refine \
	constraints corners devices disable_measure energy main))
TESTS_SECOND = $(filter-out $(TESTS_FIRST),$(sort $(wildcard tests/test_*.py)))

test: $(NETLISTS)
	@mkdir -p build; \
	$(PYTHON) -m pytest -q -p no:cacheprovider $(TESTS_FIRST) > build/tests_first.log 2>&1 & first=$$!; \
	$(PYTHON) -m pytest -q -p no:cacheprovider $(TESTS_SECOND); second=$$?; \
	wait $$first; status=$$?; \
	echo "=== $(words $(TESTS_FIRST)) test files run beside these"; cat build/tests_first.log; \
	[ $$status -eq 0 ] && [ $$second -eq 0 ]

check-vth: $(NETLISTS)
	$(PYTHON) -m frayguard check-vth

sample: $(NETLISTS)
	$(PYTHON) -m frayguard characterise --lib hd $(FRESH_AND_AGED) --cells ebufn_2
	$(PYTHON) -m frayguard characterise --lib hd $(AGED) --cells dfrtp_1
	$(PYTHON) -m frayguard characterise --lib hdll $(FRESH_AND_AGED) --cells xor2_1
	$(foreach lib,$(LIBS),$(PYTHON) -m frayguard liberty --lib $(lib) &&) true

# the libraries just assembled: OpenSTA's complaints, and each disable delay against its own run
check-read:
	$(PYTHON) -m frayguard check-read $(foreach lib,$(LIBS),--lib $(lib))

check-disable:
	$(PYTHON) -m frayguard check-disable $(foreach lib,$(LIBS),--lib $(lib)) --report reports/disable_check.md

check-constraints:
	$(PYTHON) -m frayguard check-constraints $(foreach lib,$(LIBS),--lib $(lib)) --report reports/constraint_check.md

# the registered path at every corner, and the fanout design at the fresh and nbti30 corners, each mapped,
# proved, placed and timed with the written libraries, against ngspice
FANOUT_DESIGN = --design frayguard/path/fanout --top fanout_path --launch launch --capture capture \
	$(foreach held,aoi_a1=1 aoi_a2=0 enable_n=0 xor_a=1 nand_a=1 nand_b=1 mux_a1=1 mux_s=0 rst_n=1,--hold $(held)) \
	$(foreach cell,a21oi_2 ebufn_2 xor2_1 nand3_4 mux2_1,--path-cell $(cell))

path:
	$(PYTHON) -m frayguard path $(foreach lib,$(LIBS),--lib $(lib))
	$(PYTHON) -m frayguard path $(foreach lib,$(LIBS),--lib $(lib)) --corner tt_025C_1v80 --corner tt_025C_1v80_nbti30 \
	  $(FANOUT_DESIGN)

# ebufn_2 A to Z on an internal net, OpenSTA with and without Z's own capacitance against ngspice
three-state:
	$(PYTHON) -m frayguard three-state $(foreach lib,$(LIBS),--lib $(lib))

# both libraries are signed off even when the first fails
signoff: sample
	status=0; for lib in $(LIBS); do \
	  PATH="$(CURDIR)/.venv/bin:$$PATH" signoff run signoff/$$lib.toml || status=1; \
	done; exit $$status

# each step timed, so every run reports its own times
check: venv
	@printf '# Run times\n\nWritten by make check, started %s on %s cores (nproc).\n\n| step | seconds |\n|---|---|\n' \
	  "$$(date -u '+%Y-%m-%d %H:%M UTC')" "$$(nproc)" > $(RUNTIME)
	@start=$$(date +%s); status=0; \
	for step in netlists test check-vth sample check-read check-disable check-constraints path signoff; do \
	  begin=$$(date +%s); \
	  if ! $(MAKE) --no-print-directory $$step; then status=1; printf '| %s | failed |\n' $$step >> $(RUNTIME); break; fi; \
	  printf '| %s | %d |\n' $$step $$(( $$(date +%s) - begin )) >> $(RUNTIME); \
	done; \
	printf '| total | %d |\n' $$(( $$(date +%s) - start )) >> $(RUNTIME); \
	echo "=== run times on $$(nproc) cores"; cat $(RUNTIME); exit $$status
