BUILD   := build
RTL      := rtl/loop_core.sv
