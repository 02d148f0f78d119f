# Corner crossings, run outside CI: make crossings (make -j 3 crossings runs three benches at once)

PYTHON ?= /usr/bin/python3

CROSSING_BENCHES := vco divider pfd_cp quad gate pfd_en ref_rx bias power
CROSSING_SHORT_FIRST := bias ref_rx pfd_en power quad gate pfd_cp divider vco
CROSSING_SUPPLY := slow_cold fast_hot_low
CROSSING_PASSIVES := slow_low_rc fast_high_rc

# Supply and temperature crossings go first, longest bench first so that -j keeps its slots full.
# The passive crossings follow shortest first, so that most blocks are covered if a run is cut short.
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSING_SUPPLY),$(bench)_$(crossing))) \
                 $(foreach bench,$(CROSSING_SHORT_FIRST),$(foreach crossing,$(CROSSING_PASSIVES),$(bench)_$(crossing)))

.PHONY: crossings

crossings: $(addprefix crossing-,$(CROSSING_RUNS))
	$(PYTHON) benches/crossings.py summary $(CROSSING_RUNS)

# A crashed run is ignored here so that the others still run; the summary step fails on it.
define crossing_run
.PHONY: crossing-$(1)_$(2)
crossing-$(1)_$(2):
	-$$(PYTHON) benches/crossings.py run $(1) $(2)
endef

$(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSING_SUPPLY) $(CROSSING_PASSIVES),$(eval $(call crossing_run,$(bench),$(crossing)))))
