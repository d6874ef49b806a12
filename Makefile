# Main job and tests of WHIRL. Both install the Python packages first.
PYTHON ?= python3
JOBS ?=
JOBS_FLAG = $(if $(JOBS),--jobs $(JOBS))
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

KITS = sky130A ihp-sg13g2
# kit:corner:process of each slow and fast corner
CORNERS = sky130A:ss:ss sky130A:ff:ff ihp-sg13g2:slow:ss ihp-sg13g2:fast:ff
RELEASE_CONFIGS = $(wildcard signoff/release/*.toml)

.PHONY: install study test pytest lib corner-libs signoff release-signoff clock-to-q johnson-path map pending release

# signoff run on each configuration given, with its time; the first that fails stops the rest
define signoff_each
	@for config in $(1); do \
		start=$$(date +%s); echo "== signoff run $$config"; \
		signoff run $$config; status=$$?; \
		echo "== stage signoff $$config took $$(( $$(date +%s) - start )) s"; \
		[ $$status -eq 0 ] || exit $$status; \
	done
endef

build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	mkdir -p build && touch $@

install: build/.installed

study: build/.installed
	$(PYTHON) -m whirl study $(JOBS_FLAG)

pytest: build/.installed
	@start=$$(date +%s); $(PYTHON) -m pytest -q; status=$$?; \
	echo "== stage pytest took $$(( $$(date +%s) - start )) s"; exit $$status

# the typical libraries, and the drivers alone at the slow and fast corners
lib: build/.installed
	@for kit in $(KITS); do \
		start=$$(date +%s); echo "== characterize $$kit"; \
		$(PYTHON) -m whirl lib --kit $$kit $(JOBS_FLAG) || exit $$?; \
		echo "== stage lib $$kit took $$(( $$(date +%s) - start )) s"; \
	done
	@for item in $(CORNERS); do \
		kit=$${item%%:*}; rest=$${item#*:}; corner=$${rest%%:*}; \
		start=$$(date +%s); echo "== characterize the drivers of $$kit at $$corner"; \
		$(PYTHON) -m whirl lib --kit $$kit --corner $$corner --part drivers $(JOBS_FLAG) || exit $$?; \
		echo "== stage lib $$kit $$corner drivers took $$(( $$(date +%s) - start )) s"; \
	done

# every cell at the slow and fast corners, for make release
corner-libs: build/.installed
	@for item in $(CORNERS); do \
		kit=$${item%%:*}; rest=$${item#*:}; corner=$${rest%%:*}; \
		start=$$(date +%s); echo "== characterize $$kit at $$corner"; \
		$(PYTHON) -m whirl lib --kit $$kit --corner $$corner $(JOBS_FLAG) || exit $$?; \
		echo "== stage lib $$kit $$corner took $$(( $$(date +%s) - start )) s"; \
	done

signoff: build/.installed lib
	$(call signoff_each,$(CONFIGS))

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clock-to-q: build/.installed
	@for kit in $(KITS); do $(PYTHON) -m whirl clock-to-q --kit $$kit || exit $$?; done

johnson-path: build/.installed lib
	$(PYTHON) -m whirl johnson-path --kit sky130A --lib build/lib/sky130A_tt/whirl_sky130A_tt.lib
	$(PYTHON) -m whirl johnson-path --kit ihp-sg13g2 --lib build/lib/ihp-sg13g2_tt/whirl_sg13g2_tt.lib

# Yosys and OpenSTA on every library written: the Johnson counter, or the chain where there is no flip-flop
map: build/.installed lib
	$(PYTHON) -m whirl map build/lib/*/*.lib

test: pytest signoff clock-to-q johnson-path map pending

release-signoff: build/.installed corner-libs
	$(call signoff_each,$(RELEASE_CONFIGS))

# Everything a release needs: CI's tests, and every cell signed off at every corner with its timed paths.
# Each corner's checks run even where another failed, and any failure fails the target at the end.
release: test release-signoff
	$(PYTHON) -m whirl map build/lib/*/*.lib
	@status=0; for item in $(CORNERS); do \
		kit=$${item%%:*}; rest=$${item#*:}; corner=$${rest%%:*}; process=$${rest#*:}; \
		lib=$$(ls build/lib/$${kit}_$$process/*.lib) || exit $$?; \
		echo "== Johnson path and clock-to-Q of $$kit at $$corner"; \
		$(PYTHON) -m whirl johnson-path --kit $$kit --corner $$corner --lib $$lib || status=1; \
		$(PYTHON) -m whirl clock-to-q --kit $$kit --corner $$corner || status=1; \
	done; \
	$(PYTHON) -m whirl corners || status=1; \
	exit $$status
