# MONITOR LIBRARY FOR D_COSIM

MONITOR_DIR := build/monitor
MONITOR_OBJ_DIR := $(MONITOR_DIR)/obj
MONITOR_SO := $(MONITOR_DIR)/wooshift_monitor.so
MONITOR_SOURCES := logic/wooshift_monitor_cosim.sv logic/wooshift_monitor.sv

# Shim sources installed with ngspice (the same files that vlnggen uses)
NGSPICE_SHIM_DIR ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts/src)

MONITOR_OBJECTS := verilator_shim.o verilated.o verilated_threads.o Vlng__ALL.a

.PHONY: monitor
monitor: $(MONITOR_SO)

# The steps follow the vlnggen script of ngspice, which cannot take .sv
# sources and builds in the current directory. The port tables that the shim
# includes are extracted from Vlng.h before the C++ is compiled.
$(MONITOR_SO): $(MONITOR_SOURCES) logic/logic.mk
	rm -rf $(MONITOR_OBJ_DIR)
	mkdir -p $(MONITOR_OBJ_DIR)
	verilator --cc --exe --no-timing -Wall --Mdir $(MONITOR_OBJ_DIR) --prefix Vlng \
	  --top-module wooshift_monitor_cosim \
	  -CFLAGS "-fPIC -I$(NGSPICE_SHIM_DIR)" \
	  $(MONITOR_SOURCES) \
	  $(NGSPICE_SHIM_DIR)/verilator_shim.cpp $(NGSPICE_SHIM_DIR)/verilator_main.cpp
	sed -n 's/^ *VL_IN\([0-9]*\)(&\(.*\);.*/VL_DATA(\1,\2/p' $(MONITOR_OBJ_DIR)/Vlng.h > $(MONITOR_OBJ_DIR)/inputs.h
	sed -n 's/^ *VL_OUT\([0-9]*\)(&\(.*\);.*/VL_DATA(\1,\2/p' $(MONITOR_OBJ_DIR)/Vlng.h > $(MONITOR_OBJ_DIR)/outputs.h
	sed -n 's/^ *VL_INOUT\([0-9]*\)(&\(.*\);.*/VL_DATA(\1,\2/p' $(MONITOR_OBJ_DIR)/Vlng.h > $(MONITOR_OBJ_DIR)/inouts.h
	$(MAKE) -C $(MONITOR_OBJ_DIR) -f Vlng.mk $(MONITOR_OBJECTS)
	$(CXX) -shared -pthread -o $@ $(addprefix $(MONITOR_OBJ_DIR)/,$(MONITOR_OBJECTS))
