# model INL and DNL from a long sine record, run outside CI
LINEARITY_CORNER ?= tt
LINEARITY_CONVERSIONS ?= 262144

.PHONY: model-linearity
model-linearity: build/linearity/$(LINEARITY_CORNER)/linearity.txt

# About 4 ms of run time a conversion, so the default record takes some
# 16 minutes on one core.
build/linearity/%/linearity.txt: model/params_%.txt tb/linearity.py tb/model.py model/kotsar.sv model/model_bench.sv rtl/kotsar_ctrl.sv
	@mkdir -p $(@D)
	python3 tb/linearity.py --params $< --corner $* --conversions $(LINEARITY_CONVERSIONS) --out $@ > $(@D)/run.log 2>&1 \
	  || { cat $(@D)/run.log; exit 1; }
	@cat $(@D)/run.log
