model/pll_params.sv
model/bias.sv
model/pfd.sv
model/pump.sv
model/filter.sv
model/vco.sv
model/div4.sv
model/cml2cmos.sv
model/div678.sv
model/outbuf.sv
rtl/sync_bit.sv
rtl/edge_counter.sv
rtl/ref_monitor.sv
rtl/pll_regs.sv
rtl/pll_ctrl.sv
model/pll_model.sv
model/figure_tb.sv
