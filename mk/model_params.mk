# The model's parameters from the block benches at one corner: make params CORNER=slow_hot

.PHONY: params

params: all
	signoff sim $(CONFIG) params --corner $(CORNER) --samples 0
