# Main job and tests of WHIRL. Both install the Python packages first.
PYTHON ?= python3
JOBS ?=
JOBS_FLAG = $(if $(JOBS),--jobs $(JOBS))
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: install study test pytest signoff pending

build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	mkdir -p build && touch $@

install: build/.installed

study: build/.installed
	$(PYTHON) -m whirl study $(JOBS_FLAG)

pytest: build/.installed
	@start=$$(date +%s); $(PYTHON) -m pytest -q; status=$$?; \
	echo "== stage pytest took $$(( $$(date +%s) - start )) s"; exit $$status

signoff: build/.installed
	@for config in $(CONFIGS); do \
		start=$$(date +%s); echo "== signoff run $$config"; \
		signoff run $$config; status=$$?; \
		echo "== stage signoff $$config took $$(( $$(date +%s) - start )) s"; \
		[ $$status -eq 0 ] || exit $$status; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: pytest signoff pending
