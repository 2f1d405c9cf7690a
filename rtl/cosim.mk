COSIM_DIR     := build/cosim
COSIM_LIBRARY := $(COSIM_DIR)/wale_lock_cosim.so
COSIM_SOURCES := rtl/wale_reset_sync.sv rtl/wale_sync.sv rtl/wale_fb_counter.sv rtl/wale_watchdog.sv \
                 rtl/wale_lock.sv rtl/wale_lock_cosim.sv

.PHONY: cosim
cosim: $(COSIM_LIBRARY)

# vlnggen names its output after the first source ending in .v, so with .sv
# sources it writes a library called ".so", which is renamed here. It also
# exits with 0 when Verilator fails, so the library's presence is checked.
# Compiler flags from the environment are dropped to keep -march=native out.
$(COSIM_LIBRARY): $(COSIM_SOURCES) rtl/cosim.mk
	rm -rf $(COSIM_DIR)/_obj_dir $(COSIM_DIR)/.so $@
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS -u MAKEFLAGS -u MFLAGS \
	  ngspice vlnggen -- --top-module wale_lock_cosim -Wall $(abspath $(COSIM_SOURCES)) \
	  > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }
	mv $(COSIM_DIR)/.so $@
