# datasheet plots from a signoff run and the model runs
RUN ?= build/signoff
PLOT_LINEARITY ?= tt fast
MODEL_TONES := $(MODEL_CORNERS:%=build/model/%/tone.txt)
LINEARITY_TABLES := $(PLOT_LINEARITY:%=build/linearity/%/linearity.txt)

.PHONY: plots
plots: $(MODEL_TONES) $(LINEARITY_TABLES)
	python3 doc/plots.py --run $(RUN) --model build/model --linearity $(LINEARITY_TABLES) --out doc/plots

# tone.txt is written only when the run succeeds, so a failed run is made again
build/model/%/tone.txt: model/params_%.txt tb/model.py tb/spectrum.py model/kotsar.sv model/model_bench.sv rtl/kotsar_ctrl.sv
	@mkdir -p $(@D)
	python3 tb/model.py --params $< --workdir $(@D) > $@.part
	mv $@.part $@
