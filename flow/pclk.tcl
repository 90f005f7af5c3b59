# ==============================================================================
# pclk.tcl  bus clock buffer handed to the clock tree
# ==============================================================================

# The tree builder skips a clock net that already drives a buffer of the
# resizer's (CTS-0105), and buffer_ports has put one on pclk. The buffer is
# marked as a netlist cell, so clk_ref4 gets its tree and the buffer input
# becomes one more sink of it.
set pclk_net [[[ord::get_db_block] findBTerm pclk] getNet]
foreach iterm [$pclk_net getITerms] {
    if {[$iterm isOutputSignal]} {
        [$iterm getInst] setSourceType NETLIST
    }
}
