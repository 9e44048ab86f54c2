# Logic through the stock OpenROAD flow, and the deserializer input delays it is given

FLOW_S2_CORNERS := ss_hot ss_cold ff_cold ff_hot

.PHONY: flow flow-s2

# whole flow in build/flow, then the figures of its routed design
flow:
	flow/run.sh

# s2_input_delay at the slow and fast corners, then flow/s2_input_delay.sdc from its figures
flow-s2:
	@for corner in $(FLOW_S2_CORNERS); do \
	    signoff sim $(CONFIG) s2_input_delay --corner $$corner --out build/signoff/flow_s2_$$corner || exit 1; \
	done
	$(PYTHON) -m piro.flow_s2 flow/s2_input_delay.sdc
