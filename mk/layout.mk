# Layout of the drawn comparator pair

.PHONY: layout
layout: build/gds/mf_cmp.gds

build/gds/mf_cmp.gds: layout/mf_cmp.py $(PYTHON)
	@mkdir -p $(@D)
	$(PYTHON) layout/mf_cmp.py $@
BUILD_TARGETS += layout
