DETECTOR_DIR     := build/detector_cosim
DETECTOR_LIBRARY := $(DETECTOR_DIR)/wale_detector_cosim.so
DETECTOR_SOURCES := rtl/wale_sync.sv rtl/wale_detector.sv rtl/wale_detector_cosim.sv

.PHONY: detector-cosim
detector-cosim: $(DETECTOR_LIBRARY)

# Built as rtl/cosim.mk builds the lock logic. The deck lists each vector's
# nodes from the top bit down, so the rule stops when the generated port
# lists differ from the two vectors it expects.
$(DETECTOR_LIBRARY): $(DETECTOR_SOURCES) benches/detector.mk
	rm -rf $(DETECTOR_DIR)/_obj_dir $(DETECTOR_DIR)/.so $@
	mkdir -p $(DETECTOR_DIR)
	cd $(DETECTOR_DIR) && env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS -u MAKEFLAGS -u MFLAGS \
	  ngspice vlnggen -- --top-module wale_detector_cosim --timescale 1ns/1ps -Wall $(abspath $(DETECTOR_SOURCES)) \
	  > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $(DETECTOR_DIR)/.so || { cat $(DETECTOR_DIR)/vlnggen.log; exit 1; }
	test "$$(grep -o 'VL_DATA([0-9a-z_,]*)' $(DETECTOR_DIR)/_obj_dir/inputs.h | tr '\n' ' ')" = "VL_DATA(,in,29,0) " \
	  || { echo "unexpected inputs in $(DETECTOR_DIR)/_obj_dir/inputs.h"; exit 1; }
	test "$$(grep -o 'VL_DATA([0-9a-z_,]*)' $(DETECTOR_DIR)/_obj_dir/outputs.h | tr '\n' ' ')" = "VL_DATA(,out,30,0) " \
	  || { echo "unexpected outputs in $(DETECTOR_DIR)/_obj_dir/outputs.h"; exit 1; }
	mv $(DETECTOR_DIR)/.so $@
