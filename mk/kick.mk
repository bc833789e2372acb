KICK_CORNERS := tt slow fast

.PHONY: kick

# outside CI, some 8 minutes a corner: the trim logic as kit cells on vreg through one strobe,
# on the netlists and corner headers of a whole sign-off run's model bench
kick: logic
	@set -e; for corner in $(KICK_CORNERS); do \
	  mkdir -p build/kick/$$corner; \
	  echo "kick at $$corner"; \
	  SIGNOFF_DIR=build/kick/$$corner SPICE_USERINIT_DIR=$(abspath $(SIGNOFF_RUN))/spice \
	  SIGNOFF_HEADER=$(abspath $(SIGNOFF_RUN))/spec/model/$$corner/header.spice \
	  SIGNOFF_NETLIST=$(abspath $(SIGNOFF_RUN))/spec/model/$$corner/cells.spice \
	  $(PYTHON) scripts/kick.py; \
	done
