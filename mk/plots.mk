# The datasheet's plots: the whole circuit at typ (make whole), every trim code, the model and the layout

PLOTS := build/plots

.PHONY: plots
plots: whole layout
	@echo "Trim transfer at typ, sixteen codes: about 10 min of CPU"
	signoff sim doc/plots.toml trim_transfer --corner typ --out $(PLOTS)/trim -j 1
	signoff sim signoff/matrix_flip.toml model --corner typ --out $(PLOTS)/model -j 1
	$(PYTHON) doc/plots.py --flip-raw build/whole/spec/fcr_110k/typ/soa.raw \
	  --trim-log $(PLOTS)/trim/spec/trim_transfer/typ/run.log \
	  --model $(PLOTS)/model/spec/model/typ/model_blocks.json
	$(PYTHON_EXE) doc/plots.py --gds build/gds/mf_cmp.gds
