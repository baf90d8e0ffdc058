BUILD   := build

CTRL_RTL := rtl/pd_capture.sv rtl/pi_filter.sv \
            rtl/edge_count.sv \
            rtl/rhoquad_ctrl.sv
RTL      := $(CTRL_RTL) rtl/loop_core.sv
