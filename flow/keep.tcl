# Hand-placed cells

# Keep the RTL's gates and the clk net as written, so that nothing but the
# clock gate ever loads the free-running clock. A second load on clk then
# stops the tree builder (ODB-0372) instead of getting a buffer.
set_dont_touch [get_cells {clock_gate busy_gate bias_gate}]
set_dont_touch [get_nets clk]
