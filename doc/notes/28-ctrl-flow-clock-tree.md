# Clock of the ctrl flow

With `create_clock` on the CLK port, the stock ORFS clock tree step
(`clock_tree_synthesis`) traced the clock through the phase generator. It
skipped the CLK net (one sink), found two sinks on clock_0 and then stopped
with signal 11 in `TritonCTS::separateMacroRegSinks`. ctrl has no register
for a tree to reach.

The SDC now makes clk a virtual clock and gives CLK input delays against it,
the rising port edge on the clock's rise and the falling edge on its fall
(`-clock_fall -fall -add_delay`). The clock tree step then finds no clock net
and the flow runs to the end. The slacks of the synthesised netlist at the
slow and fast corners were the same with either form of the clock.
