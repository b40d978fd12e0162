# Clock net renamed ahead of the tree

# The tree names its buffers after this net. With the port's name they come out as
# clkbuf_0_in[0], which write_spef escapes and read_spef then cannot find, so the
# whole tree would be timed without its parasitics.
set clock_net [[ord::get_db_block] findNet {in[0]}]
if { $clock_net eq "NULL" } {
  error "pre_cts.tcl: no net on the clock port in\[0\]"
}
if { [[ord::get_db_block] findNet clk] ne "NULL" } {
  error "pre_cts.tcl: a net named clk exists already"
}
$clock_net rename clk
