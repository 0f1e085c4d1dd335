"""cocotb testbench of pll_ctrl around the loop model, and the Icarus reset test."""
