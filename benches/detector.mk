DETECTOR_DIR     := build/detector_cosim
DETECTOR_LIBRARY := $(DETECTOR_DIR)/detector_control.so

.PHONY: detector-cosim
detector-cosim: $(DETECTOR_LIBRARY)

# Built as rtl/cosim.mk builds the lock logic. vlnggen groups the ports by
# width before declaration order, and the deck lists its nodes in that order,
# so the rule stops when the generated port lists differ from it.
$(DETECTOR_LIBRARY): benches/detector_control.sv benches/detector.mk
	rm -rf $(DETECTOR_DIR)/_obj_dir $(DETECTOR_DIR)/.so $@
	mkdir -p $(DETECTOR_DIR)
	cd $(DETECTOR_DIR) && env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS -u MAKEFLAGS -u MFLAGS \
	  ngspice vlnggen -- --top-module detector_control -Wall $(abspath benches/detector_control.sv) \
	  > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $(DETECTOR_DIR)/.so || { cat $(DETECTOR_DIR)/vlnggen.log; exit 1; }
	test "$$(grep -o 'VL_DATA([0-9]*,[a-z_]*' $(DETECTOR_DIR)/_obj_dir/inputs.h | tr '\n' ' ')" = "VL_DATA(8,sense VL_DATA(16,relock_high VL_DATA(16,search_setup VL_DATA(16,shorter_setup VL_DATA(,setup " \
	  || { echo "unexpected input order in $(DETECTOR_DIR)/_obj_dir/inputs.h"; exit 1; }
	test "$$(grep -o 'VL_DATA([0-9]*,[a-z_]*' $(DETECTOR_DIR)/_obj_dir/outputs.h | tr '\n' ' ')" = "VL_DATA(16,status VL_DATA(,codes " \
	  || { echo "unexpected output order in $(DETECTOR_DIR)/_obj_dir/outputs.h"; exit 1; }
	mv $(DETECTOR_DIR)/.so $@
