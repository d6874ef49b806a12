# Main job and tests of WHIRL. Both install the Python packages first.
PYTHON ?= python3
JOBS ?=
JOBS_FLAG = $(if $(JOBS),--jobs $(JOBS))
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

KITS = sky130A ihp-sg13g2

.PHONY: install study test pytest lib signoff clock-to-q johnson-path pending

build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	mkdir -p build && touch $@

install: build/.installed

study: build/.installed
	$(PYTHON) -m whirl study $(JOBS_FLAG)

pytest: build/.installed
	@start=$$(date +%s); $(PYTHON) -m pytest -q; status=$$?; \
	echo "== stage pytest took $$(( $$(date +%s) - start )) s"; exit $$status

lib: build/.installed
	@for kit in $(KITS); do \
		start=$$(date +%s); echo "== characterize $$kit"; \
		$(PYTHON) -m whirl lib --kit $$kit $(JOBS_FLAG) || exit $$?; \
		echo "== stage lib $$kit took $$(( $$(date +%s) - start )) s"; \
	done

signoff: build/.installed lib
	@for config in $(CONFIGS); do \
		start=$$(date +%s); echo "== signoff run $$config"; \
		signoff run $$config; status=$$?; \
		echo "== stage signoff $$config took $$(( $$(date +%s) - start )) s"; \
		[ $$status -eq 0 ] || exit $$status; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clock-to-q: build/.installed
	@for kit in $(KITS); do $(PYTHON) -m whirl clock-to-q --kit $$kit || exit $$?; done

johnson-path: build/.installed lib
	$(PYTHON) -m whirl johnson-path --kit sky130A --lib build/lib/sky130A_tt/whirl_sky130A_tt.lib
	$(PYTHON) -m whirl johnson-path --kit ihp-sg13g2 --lib build/lib/ihp-sg13g2_tt/whirl_sg13g2_tt.lib

test: pytest signoff clock-to-q johnson-path pending
