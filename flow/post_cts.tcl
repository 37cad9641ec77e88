# the tree's buffers and nets are named after the clock port in[10]. OpenRCX writes those brackets unescaped in
# the SPEF's net names, and the reader then annotates none of the tree, so the brackets are replaced here.
set block [ord::get_db_block]
foreach net [$block getNets] {
  set name [$net getName]
  if {[string match clk* $name] && [regexp {\[} $name]} {
    $net rename [string map {\[ _ \] _} $name]
  }
}
foreach inst [$block getInsts] {
  set name [$inst getName]
  if {[string match clk* $name] && [regexp {\[} $name]} {
    $inst rename [string map {\[ _ \] _} $name]
  }
}
