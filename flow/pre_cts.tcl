# The tree builder skips a clock net that already drives a buffer, and the port buffer on clk156 is one, so it is
# taken out. The clk156 port then hangs on the tree's root net.
set port_net [[[ord::get_db_block] findBTerm clk156] getNet]
set driver [[$port_net getFirstOutput] getInst]
if {[$driver getName] ne "u_gearbox.u_clk156_buf"} {
  remove_buffers [get_cells [$driver getName]]
}
