# Our cells are tapless: TAP cells in columns at the same x in every row, at most 36 um apart
# (tap_max_pitch_nm in tech/yarq.tech, from LU.a/LU.b 20 um). Columns, not OpenROAD's checkerboard:
# a TAP has no pSD at its N+ tie, and two TAPs touching only at a corner across a row boundary leave a
# 0.06 um pSD neck between their neighbours (kit DRC pSD.a, found on cmp64_tree).
# Pitch 28.8 um (60 sites); every row also ends in a TAP at its right end: a cell placed flush against
# the row's end has its PMOS Activ 0.18 um from an NWell edge that stops there (kit DRC NW.c 0.31, found
# on cmp64_tree when BUF_X1 landed at the end of five rows), and a TAP keeps its Activ clear of that edge.
cut_rows
set block [ord::get_db_block]
set master [[ord::get_db] findMaster TAP]
if { $master eq "NULL" } { error "tapcell.tcl: no master TAP in the LEF" }
set dbu [$block getDbUnitsPerMicron]
set site_w [expr {round(0.48 * $dbu)}]
set pitch [expr {60 * $site_w}]
set tap_w [$master getWidth]
set n 0
foreach row [$block getRows] {
  set bb [$row getBBox]
  set x0 [$bb xMin]
  set x1 [$bb xMax]
  set y0 [$bb yMin]
  set xs {}
  for {set x $x0} {$x + $tap_w <= $x1} {incr x $pitch} { lappend xs $x }
  set last [expr {$x1 - $tap_w}]
  set last [expr {$x0 + (($last - $x0) / $site_w) * $site_w}]
  if { $last >= [lindex $xs end] + $tap_w } { lappend xs $last }
  foreach x $xs {
    set inst [odb::dbInst_create $block $master "TAP_$n"]
    $inst setOrient [$row getOrient]
    $inst setLocation $x $y0
    $inst setPlacementStatus LOCKED
    incr n
  }
}
puts "tapcell.tcl: $n TAP cells, columns every [expr {$pitch / double($dbu)}] um"
