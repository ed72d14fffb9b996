# ----------------------------------------------------------------------------
# flow_report.tcl  routed sequencer's slack and CLK load at one corner
# ----------------------------------------------------------------------------
foreach name {FLOW_LIBS FLOW_RESULTS FLOW_SDC} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    error "$name is not set"
  }
}
set results $::env(FLOW_RESULTS)

# design at one corner
foreach lib $::env(FLOW_LIBS) {
  read_liberty $lib
}
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# slack
set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
foreach slack [list $setup $hold] {
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    error "no constrained path: slack $slack"
  }
}
report_worst_slack -max
report_worst_slack -min

# CLK loads
# Buffers and inverters on the CLK net are followed to their own loads, so a
# buffer ahead of the power-down gate counts as a second cell.
set block [ord::get_db_block]
set clk_port [$block findBTerm clk]
if { $clk_port == "NULL" || [$clk_port getNet] == "NULL" } {
  error "port clk has no net"
}

proc is_repeater { master } {
  set inputs  0
  set outputs 0
  foreach mterm [$master getMTerms] {
    if { [$mterm getSigType] != "SIGNAL" } {
      continue
    }
    switch [$mterm getIoType] {
      INPUT  { incr inputs }
      OUTPUT { incr outputs }
    }
  }
  return [expr { $inputs == 1 && $outputs == 1 }]
}

set clk_cells 0
set nets [list [$clk_port getNet]]
set seen [dict create]
while { [llength $nets] > 0 } {
  set net  [lindex $nets 0]
  set nets [lrange $nets 1 end]
  foreach iterm [$net getITerms] {
    if { ![$iterm isInputSignal] } {
      continue
    }
    set inst [$iterm getInst]
    if { [dict exists $seen [$inst getName]] } {
      continue
    }
    dict set seen [$inst getName] 1
    incr clk_cells
    puts "CLK load: [$inst getName] ([[$inst getMaster] getName])"
    if { [is_repeater [$inst getMaster]] } {
      foreach out [$inst getITerms] {
        if { [$out isOutputSignal] && [$out getNet] != "NULL" } {
          lappend nets [$out getNet]
        }
      }
    }
  }
}

# decap cells
set decaps 0
foreach inst [$block getInsts] {
  if { [string match -nocase "*decap*" [[$inst getMaster] getName]] } {
    incr decaps
  }
}

# figures
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts [format "slack_ns = %.4f" [expr { min($setup, $hold) }]]
puts "clk_fanout = $clk_cells"
puts "decap_cells = $decaps"
