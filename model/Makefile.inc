# Real-number loop model, built by Verilator

.PHONY: model test-model

model:

test-model:
