PYTHON ?= .venv/bin/python
LIBS = hd hdll
SAMPLE_CORNERS = --corner tt_025C_1v80 --corner tt_025C_1v80_nbti25
export TMPDIR ?= /tmp

.PHONY: venv netlists refine characterise liberty library test sample check-vth signoff pending check

venv: .venv/done

.venv/done: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet -e ".[test]"
	touch $@

# WHOLE LIBRARY

netlists: venv
	$(PYTHON) -m frayguard netlists

refine: netlists
	$(PYTHON) -m frayguard refine $(foreach lib,$(LIBS),--lib $(lib))

characterise: netlists
	$(foreach lib,$(LIBS),$(PYTHON) -m frayguard characterise --lib $(lib) --corner all &&) true

library: refine characterise
	$(foreach lib,$(LIBS),$(PYTHON) -m frayguard liberty --lib $(lib) --commit &&) true
	$(PYTHON) -m frayguard check-vth

# CHECKS

test: netlists
	$(PYTHON) -m pytest -q

sample: netlists
	$(foreach lib,$(LIBS),$(PYTHON) -m frayguard characterise --lib $(lib) $(SAMPLE_CORNERS) &&) true
	$(foreach lib,$(LIBS),$(PYTHON) -m frayguard liberty --lib $(lib) &&) true

check-vth: netlists
	$(PYTHON) -m frayguard check-vth

# both libraries are signed off even when the first fails
signoff: sample
	status=0; for lib in $(LIBS); do \
	  PATH="$(CURDIR)/.venv/bin:$$PATH" signoff run signoff/$$lib.toml || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# timed, so each run reports its own step times
RUNTIME = build/runtime.md
timed = s=$$(date +%s); $(MAKE) --no-print-directory $(1) || exit 1; \
	printf '| %s | %d |\n' $(1) $$(( $$(date +%s) - s )) >> $(RUNTIME)

check: venv
	@mkdir -p build; printf '| step | seconds |\n|---|---|\n' > $(RUNTIME)
	@s=$$(date +%s); \
	$(call timed,netlists); $(call timed,test); $(call timed,check-vth); $(call timed,sample); \
	$(call timed,signoff); \
	printf '| total | %d |\n' $$(( $$(date +%s) - s )) >> $(RUNTIME)
	@echo "=== run times on $$(nproc) cores"; cat $(RUNTIME)
