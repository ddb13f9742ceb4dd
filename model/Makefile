# Behavioural loop models

ROOT := $(abspath ..)
OUT := $(ROOT)/build/model
BLOCKS := vco cp lf div sdm pfd ladder lockwin ctrl digital
RTL := $(wildcard $(ROOT)/rtl/*.sv)

.PHONY: all clean
.DELETE_ON_ERROR:

all: $(OUT)/models.sp

# Compile the analog models
$(OUT)/%.osdi: %.va
	@mkdir -p $(OUT)
	openvaf $< -o $@

# Compile the logic through Verilator; vlnggen works in the current folder
# Every vlnggen library names its class Vlng and d_cosim opens it RTLD_GLOBAL, so a
# second one would bind to the first one's code. Relink each with only its entry exported.
$(OUT)/%.so: %.v exports.map
	@mkdir -p $(OUT)/$*
	cd $(OUT)/$* && ngspice -b -q vlnggen $(CURDIR)/$< > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	g++ --shared -Wl,--version-script=$(CURDIR)/exports.map $(OUT)/$*/$*_obj_dir/verilator_shim.o \
	  $(OUT)/$*/$*_obj_dir/verilated.o $(OUT)/$*/$*_obj_dir/verilated_threads.o \
	  $(OUT)/$*/$*_obj_dir/Vlng__ALL.a -pthread -o $@

# Build the control logic from the RTL under a wrapper with one vector each way
$(OUT)/ctrl_model.so: ctrl_model.v $(RTL) exports.map
	rm -rf $(OUT)/ctrl_model
	@mkdir -p $(OUT)/ctrl_model
	cd $(OUT)/ctrl_model && ngspice -b -q vlnggen $(CURDIR)/ctrl_model.v $(RTL) > vlnggen.log 2>&1 \
	  || (cat vlnggen.log; false)
	test -f $(OUT)/ctrl_model/ctrl_model_obj_dir/Vlng__ALL.a || (cat $(OUT)/ctrl_model/vlnggen.log; false)
	g++ --shared -Wl,--version-script=$(CURDIR)/exports.map $(OUT)/ctrl_model/ctrl_model_obj_dir/verilator_shim.o \
	  $(OUT)/ctrl_model/ctrl_model_obj_dir/verilated.o $(OUT)/ctrl_model/ctrl_model_obj_dir/verilated_threads.o \
	  $(OUT)/ctrl_model/ctrl_model_obj_dir/Vlng__ALL.a -pthread -o $@

# Collect every block into one include with absolute library paths
$(OUT)/models.sp: $(BLOCKS:%=%_model.sp) $(OUT)/vco_model.osdi $(OUT)/cp_model.osdi $(OUT)/ladder_model.osdi \
  $(OUT)/div_model.so $(OUT)/sdm_model.so $(OUT)/ctrl_model.so
	@mkdir -p $(OUT)
	printf '* Behavioural loop blocks\n.control\npre_osdi $(OUT)/vco_model.osdi\npre_osdi $(OUT)/cp_model.osdi\npre_osdi $(OUT)/ladder_model.osdi\n.endc\n' > $@
	for block in $(BLOCKS); do echo; sed 's|@MODELDIR@|$(OUT)|' $${block}_model.sp; done >> $@

clean:
	rm -rf $(OUT)
