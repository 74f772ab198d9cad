# controller benches in Icarus: the self-checking bench around the model and the reset test
LOGIC_DIR := build/logic

.PHONY: logic logic-routed

# RTL, stops at the first bench with a failed check
logic:
	tb/logic/run.sh logic rtl $(LOGIC_DIR) +strict
	tb/logic/run.sh reset rtl $(LOGIC_DIR) +strict

# The same on the routed netlist, with the kit's cell models and no cell
# delays. tb/logic/run.sh makes the netlist with make routed.
logic-routed:
	tb/logic/run.sh logic routed $(LOGIC_DIR) +strict
	tb/logic/run.sh reset routed $(LOGIC_DIR) +strict
