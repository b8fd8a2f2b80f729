CTRL_BUILD := build/ctrl
CTRL_RTL := rtl/ronphase_ctrl.sv

.PHONY: ctrl ctrl-clean

ctrl: $(CTRL_BUILD)/ronphase_ctrl.sp $(CTRL_BUILD)/ronphase_ctrl.vvp

# abc can hang when TERM is unset, so TERM and TMPDIR are set for yosys
$(CTRL_BUILD)/ronphase_ctrl.v $(CTRL_BUILD)/ronphase_ctrl.sp &: $(CTRL_RTL) rtl/synth.tcl
	mkdir -p $(CTRL_BUILD)
	TERM=dumb TMPDIR=/tmp CTRL_BUILD=$(abspath $(CTRL_BUILD)) \
		yosys -q -l $(CTRL_BUILD)/synth.log -c rtl/synth.tcl

$(CTRL_BUILD)/ronphase_ctrl.vvp: $(CTRL_RTL)
	mkdir -p $(CTRL_BUILD)
	iverilog -g2012 -Wall -s ronphase_ctrl -o $@ $<

ctrl-clean:
	rm -rf $(CTRL_BUILD)
