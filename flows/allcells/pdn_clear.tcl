# ORFS PRE_DETAIL_ROUTE hook: power-grid via stacks that would touch a placed cell's Metal2 or Metal3 are
# taken out.
#
# Why: the platform's grid drops a via stack (Via1 .. TopVia1, with a Metal2 pad as wide as the stripe and
# pads on the layers above) at every crossing of a TopMetal1 stripe with a Metal1 rail, and pdngen does not
# look at standard cells for obstructions.  Our two-row cells carry each output on Metal2 across their middle
# (VDD) rail, so a stripe that lands on that column shorts the output to VDD (measured: rsm_nor6_ls2_x1 Y =
# VDD in the kit's LVS of the all-cells block); the pg4 x2 cells run input links on Metal3.  Run after the
# last placement change (CTS and the repairs are done), the stack at such a crossing is removed; the rail
# keeps its other stacks and the ring connections at both ends.
# Prints one line per stack removed and the total, so the report can say how many.

set block [ord::get_db_block]
set tech [ord::get_db_tech]
# The layers checked, each with its own spacing.
set rsm_layers {}
foreach name {Metal2 Metal3} {
  set l [$tech findLayer $name]
  dict set rsm_layers $l [$l getSpacing]
}

proc rsm_orient_box {orient x0 y0 x1 y1} {
  switch $orient {
    R0    { return [list $x0 $y0 $x1 $y1] }
    MX    { return [list $x0 [expr {-$y1}] $x1 [expr {-$y0}]] }
    MY    { return [list [expr {-$x1}] $y0 [expr {-$x0}] $y1] }
    R180  { return [list [expr {-$x1}] [expr {-$y1}] [expr {-$x0}] [expr {-$y0}]] }
    default { error "reskew pdn_clear: orientation $orient of a standard cell is not handled" }
  }
}

# Every Metal2/Metal3 shape of every placed instance (pins and obstructions), in block coordinates, with
# its layer and net.
set cell_m2 {}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set orient [$inst getOrient]
  # The transform's offset places the oriented master so that its bounding box starts at the location.
  set bb [$inst getBBox]
  set shapes {}
  foreach it [$inst getITerms] {
    set net [$it getNet]
    set netname [expr {$net eq "NULL" ? "" : [$net getName]}]
    foreach mp [[$it getMTerm] getMPins] {
      foreach b [$mp getGeometry] {
        if {[dict exists $rsm_layers [$b getTechLayer]]} {
          lappend shapes [list $netname [$b getTechLayer] [$b xMin] [$b yMin] [$b xMax] [$b yMax]]
        }
      }
    }
  }
  foreach b [$master getObstructions] {
    if {[dict exists $rsm_layers [$b getTechLayer]]} {
      lappend shapes [list "" [$b getTechLayer] [$b xMin] [$b yMin] [$b xMax] [$b yMax]]
    }
  }
  if {$shapes eq {}} { continue }
  # Oriented master outline, to shift it onto the instance's bounding box.
  lassign [rsm_orient_box $orient 0 0 [$master getWidth] [$master getHeight]] ox0 oy0 ox1 oy1
  set dx [expr {[$bb xMin] - $ox0}]
  set dy [expr {[$bb yMin] - $oy0}]
  foreach s $shapes {
    lassign $s netname layer x0 y0 x1 y1
    lassign [rsm_orient_box $orient $x0 $y0 $x1 $y1] a0 b0 a1 b1
    lappend cell_m2 [list $netname $layer [$inst getName] [expr {$a0 + $dx}] [expr {$b0 + $dy}] [expr {$a1 + $dx}] [expr {$b1 + $dy}]]
  }
}

# The boxes of a grid via or pad on the checked layers, in block coordinates: {layer x0 y0 x1 y1} each.
proc rsm_grid_boxes {sb layers} {
  if {![$sb isVia]} {
    if {[dict exists $layers [$sb getTechLayer]]} {
      return [list [list [$sb getTechLayer] [$sb xMin] [$sb yMin] [$sb xMax] [$sb yMax]]]
    }
    return {}
  }
  set v [$sb getTechVia]
  if {$v eq "NULL"} { set v [$sb getBlockVia] }
  if {$v eq "NULL"} { return {} }
  lassign [$sb getViaXY] vx vy
  set out {}
  foreach b [$v getBoxes] {
    if {[dict exists $layers [$b getTechLayer]]} {
      lappend out [list [$b getTechLayer] [expr {[$b xMin] + $vx}] [expr {[$b yMin] + $vy}] [expr {[$b xMax] + $vx}] [expr {[$b yMax] + $vy}]]
    }
  }
  return $out
}

set removed 0
foreach netname {VDD VSS} {
  set net [$block findNet $netname]
  if {$net eq "NULL"} { continue }
  foreach sw [$net getSWires] {
    # Stacks: every via of this wire by its centre.
    set stacks [dict create]
    # The stack's own metal pieces between the rail and the stripe (pdngen leaves a pad on some
    # intermediate layers as a plain box), by the same centre: removed with the vias.
    set pads [dict create]
    foreach sb [$sw getWires] {
      set key "[expr {([$sb xMin] + [$sb xMax]) / 2}],[expr {([$sb yMin] + [$sb yMax]) / 2}]"
      if {[$sb isVia]} {
        dict lappend stacks $key $sb
      } elseif {[lsearch -exact {Metal2 Metal3 Metal4 Metal5} [[$sb getTechLayer] getName]] >= 0} {
        dict lappend pads $key $sb
      }
    }
    dict for {key sbs} $stacks {
      set hit ""
      set grid $sbs
      if {[dict exists $pads $key]} { lappend grid {*}[dict get $pads $key] }
      foreach sb $grid {
        foreach vb [rsm_grid_boxes $sb $rsm_layers] {
          lassign $vb layer x0 y0 x1 y1
          set space [dict get $rsm_layers $layer]
          set x0 [expr {$x0 - $space}]; set y0 [expr {$y0 - $space}]
          set x1 [expr {$x1 + $space}]; set y1 [expr {$y1 + $space}]
          foreach s $cell_m2 {
            lassign $s snet slayer sinst a0 b0 a1 b1
            if {$snet eq $netname || $slayer ne $layer} { continue }
            if {$a0 < $x1 && $a1 > $x0 && $b0 < $y1 && $b1 > $y0} { set hit "$sinst ($snet, [$layer getName])"; break }
          }
          if {$hit ne ""} { break }
        }
        if {$hit ne ""} { break }
      }
      if {$hit ne ""} {
        foreach sb $sbs { odb::dbSBox_destroy $sb }
        if {[dict exists $pads $key]} {
          foreach sb [dict get $pads $key] { odb::dbSBox_destroy $sb }
        }
        incr removed
        puts "reskew: removed the $netname grid stack at $key (dbu): its metal meets $hit"
      }
    }
  }
}
puts "reskew: $removed grid via stack(s) removed over cells' Metal2/Metal3"
