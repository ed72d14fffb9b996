# ----------------------------------------------------------------------------
# keep_clk.tcl  no buffer between CLK and its power-down gate
# ----------------------------------------------------------------------------
set clk_net [[[ord::get_db_block] findBTerm clk] getNet]
if { $clk_net == "NULL" } {
  error "port clk has no net"
}
$clk_net setDoNotTouch 1
