# Behavioural loop models

ROOT := $(abspath ..)
OUT := $(ROOT)/build/model
BLOCKS := vco cp lf div sdm pfd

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

# Collect every block into one include with absolute library paths
$(OUT)/models.sp: $(BLOCKS:%=%_model.sp) $(OUT)/vco_model.osdi $(OUT)/cp_model.osdi $(OUT)/div_model.so $(OUT)/sdm_model.so
	@mkdir -p $(OUT)
	printf '* Behavioural loop blocks\n.control\npre_osdi $(OUT)/vco_model.osdi\npre_osdi $(OUT)/cp_model.osdi\n.endc\n' > $@
	for block in $(BLOCKS); do echo; sed 's|@MODELDIR@|$(OUT)|' $${block}_model.sp; done >> $@

clean:
	rm -rf $(OUT)
