# Reference port named ref

The top level `wenmere_ctrl` was first written with its reference clock port named `ref`, as in the plan's port table. Verilator stopped at the port list (`syntax error, unexpected ref`) and Icarus at the first instance that connected it, because `ref` is a SystemVerilog keyword (a port direction).

Fix: the port is `ref_clk`. An escaped name (`\ref `) would have compiled, but every constraint and script of the flow would then have had to carry the escape.
