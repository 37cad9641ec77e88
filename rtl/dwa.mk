# dwa: cells/dwa.spice from rtl/dwa.sv through yosys and the kit's standard cells

DWA_STDCELL ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
DWA_LIBERTY ?= $(DWA_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
DWA_GATES := build/rtl/dwa_gates.v

.PHONY: dwa dwa-check

dwa: cells/dwa.spice

# the outputs have all of p1 to settle, so abc maps for area alone
$(DWA_GATES): rtl/dwa.sv
	mkdir -p $(@D)
	yosys -q -p "read_verilog -sv rtl/dwa.sv; synth -top dwa -flatten; opt -full; dfflibmap -liberty $(DWA_LIBERTY); abc -liberty $(DWA_LIBERTY) -script \"+strash;dc2;dc2;dc2;dch,-f;map,-a;\"; opt_clean -purge; hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; write_verilog -noattr $@"

cells/dwa.spice: $(DWA_GATES) rtl/dwa_spice.py
	python3 rtl/dwa_spice.py --cells $(DWA_STDCELL)/spice/sg13g2_stdcell.spice $< > $@.tmp
	mv $@.tmp $@

# the generated spice must match the committed one
dwa-check: $(DWA_GATES) rtl/dwa_spice.py
	python3 rtl/dwa_spice.py --cells $(DWA_STDCELL)/spice/sg13g2_stdcell.spice $< | diff -q - cells/dwa.spice
