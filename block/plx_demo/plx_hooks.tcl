# plexbit hooks for the ORFS steps (config.mk points several *_TCL hooks here) and the
# final check that run_block.py runs on 6_final.odb.
#  - Q/QB of a plx cell are 3.3 V nets: no 1.2 V kit buffer may ever be put on them.
#  - plx instances are dont_touch from the PDN step on (set after global_connect in pdn.tcl),
#    except during CTS, which has to hook their CLK pins to the clock tree.
#  - before detailed placement the slices an even number of rows high (plx_cfg_dice_hv) are
#    put on rows that fit their rails and fixed (plx_place_even_height): the detailed placer
#    flips a 2-row cell onto a wrong-parity row without a warning.
#  - after detailed placement every plx instance must sit with each VSS/VDD rail on a row
#    boundary of the same net; then it is fixed and gets its own VDDH grid: Metal4 stripes
#    over the cell with vias down to its Metal3 VDDH strap and up to the VDDH Metal5 stripes
#    of pdn.tcl. Every strap must end up with such vias.
#  - the grid's via stacks from the TopMetal1 stripes down to the Metal1 rails are cut
#    where they fall on a plx instance (or within plx_rail_via_margin of it): a slice uses
#    Via1..Via2 and Metal2..Metal3 over its own rails, where a kit cell has only Metal1.
#    The rails through the slice stay on the grid through the stacks beside it and the
#    ring they run to.

# the slices: plx cells with a 3.3 V supply (plx_fill has VDD and VSS only)
proc plx_instances { } {
  set out {}
  foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if { [string match plx_* [$master getName]] && [$master findMTerm VDDH] ne "NULL" } {
      lappend out $inst
    }
  }
  return $out
}

proc plx_freeze_outputs { } {
  foreach inst [plx_instances] {
    foreach iterm [$inst getITerms] {
      set net [$iterm getNet]
      if { $net ne "NULL" && [$iterm isOutputSignal] } { $net setDoNotTouch 1 }
    }
  }
}

proc plx_dont_touch { on } {
  foreach inst [plx_instances] { $inst setDoNotTouch $on }
}

# Pin shapes of a supply pin of an instance, in block coordinates: {layer xlo ylo xhi yhi}
proc plx_pin_boxes { inst pin } {
  set master [$inst getMaster]
  set bb [$inst getBBox]
  set flipped [expr { [lsearch {MX R180} [$inst getOrient]] >= 0 }]
  set out {}
  foreach mpin [[$master findMTerm $pin] getMPins] {
    foreach g [$mpin getGeometry] {
      set lo [$g yMin]; set hi [$g yMax]
      if { $flipped } {
        lassign [list [expr { [$master getHeight] - $hi }] [expr { [$master getHeight] - $lo }]] lo hi
      }
      lappend out [list [[$g getTechLayer] getName] [expr { [$bb xMin] + [$g xMin] }] \
        [expr { [$bb yMin] + $lo }] [expr { [$bb xMin] + [$g xMax] }] [expr { [$bb yMin] + $hi }]]
    }
  }
  return $out
}

# Row boundary y (dbu) -> the net of the Metal1 rail on it (an R0 row has VSS below, VDD above)
proc plx_row_rails { } {
  set rail [dict create]
  foreach row [[ord::get_db_block] getRows] {
    set y [lindex [$row getOrigin] 1]
    set top [expr { $y + [[$row getSite] getHeight] }]
    if { [$row getOrient] eq "R0" } {
      dict set rail $y VSS; dict set rail $top VDD
    } else {
      dict set rail $y VDD; dict set rail $top VSS
    }
  }
  return $rail
}

# The full-width Metal1 VSS/VDD rails of an instance: {net y_centre} in block coordinates
proc plx_rails { inst } {
  set width [[$inst getMaster] getWidth]
  set out {}
  foreach pin {VSS VDD} {
    foreach box [plx_pin_boxes $inst $pin] {
      lassign $box layer xl yl xh yh
      if { $layer eq "Metal1" && $xh - $xl >= $width } { lappend out [list $pin [expr { ($yl + $yh) / 2 }]] }
    }
  }
  return $out
}

proc plx_check_rails { } {
  set rail [plx_row_rails]
  foreach inst [plx_instances] {
    foreach r [plx_rails $inst] {
      lassign $r pin yc
      set row_net [expr { [dict exists $rail $yc] ? [dict get $rail $yc] : "no" }]
      if { $row_net ne $pin } {
        error "plx: [$inst getName] ([$inst getOrient]) has its $pin rail at\
               y=[ord::dbu_to_microns $yc] on a $row_net row boundary"
      }
    }
  }
}

# Does the unflipped instance, with its origin at y, have every rail on a row boundary of its net?
proc plx_rails_fit { inst rail x y } {
  $inst setLocationOrient R0
  $inst setLocation $x $y
  foreach r [plx_rails $inst] {
    lassign $r pin yc
    if { ![dict exists $rail $yc] || [dict get $rail $yc] ne $pin } { return 0 }
  }
  return 1
}

# The net on an instance's Liberty clock pin (a DICE's WL), or the instance's own name
proc plx_enable_net { inst } {
  set master [[$inst getMaster] getName]
  foreach lib_pin [get_lib_pins -quiet */$master/*] {
    if { [get_property $lib_pin is_register_clock] } {
      set iterm [$inst findITerm [get_property $lib_pin name]]
      if { $iterm ne "NULL" && [$iterm getNet] ne "NULL" } { return [[$iterm getNet] getName] }
    }
  }
  return [$inst getName]
}

# A slice an even number of rows high (plx_cfg_dice_hv: VSS, VDD, VSS) has the same rail at its
# bottom and top, so flipping it cannot fit it on the other rows: it belongs on rows whose bottom
# rail is its bottom rail. The detailed placer does not know this (it flips such a cell onto any
# row). So before detailed placement they are put by hand and fixed, and the detailed placer
# legalises everything else around them. The ones sharing an enable net (a frame: the DICE one
# word line writes) are stacked in one column, in name order, at the centre of that net's pins
# as global placement left them: the word line stays short (two DICE WL pins are already 18 of
# the 25 fF a plx_lblc may drive). A column goes on the nearest rows that fit, pushed right
# clear of the columns put before it.
proc plx_place_even_height { } {
  set block [ord::get_db_block]
  set rail [plx_row_rails]
  set rows [$block getRows]
  set row_h [[[lindex $rows 0] getSite] getHeight]
  set site_w [[[lindex $rows 0] getSite] getWidth]
  set frames [dict create]
  foreach inst [plx_instances] {
    if { [[$inst getMaster] getHeight] % (2 * $row_h) == 0 } {
      dict lappend frames [plx_enable_net $inst] $inst
    }
  }
  set taken {}
  set n 0
  foreach key [lsort [dict keys $frames]] {
    set insts [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} [dict get $frames $key]]
    # the centre of the enable net's pins (of the instances carrying them)
    set net [$block findNet $key]
    set members [expr { $net eq "NULL" ? $insts : [lmap it [$net getITerms] {$it getInst}] }]
    set cx 0; set cy 0
    foreach m $members {
      set bb [$m getBBox]
      set cx [expr { $cx + ([$bb xMin] + [$bb xMax]) / 2.0 / [llength $members] }]
      set cy [expr { $cy + ([$bb yMin] + [$bb yMax]) / 2.0 / [llength $members] }]
    }
    set w 0; set h 0
    foreach inst $insts {
      set w [expr { max($w, [[$inst getMaster] getWidth]) }]
      set h [expr { $h + [[$inst getMaster] getHeight] }]
    }
    set placed 0
    foreach row [lsort -command [list apply {{cy a b} {
        expr { abs([lindex [$a getOrigin] 1] - $cy) < abs([lindex [$b getOrigin] 1] - $cy) ? -1 : 1 } }} [expr { $cy - $h / 2.0 }]] $rows] {
      lassign [$row getOrigin] x0 ry
      set xmax [[$row getBBox] xMax]
      set x [expr { $x0 + round(($cx - $w / 2.0 - $x0) / $site_w) * $site_w }]
      set x [expr { min(max($x, $x0), $xmax - $w) }]
      set moved 1
      while { $moved } {
        set moved 0
        foreach t $taken {
          lassign $t txl tyl txh tyh
          if { $x < $txh && $x + $w > $txl && $ry < $tyh && $ry + $h > $tyl } {
            set x [expr { $x0 + int(ceil(double($txh - $x0) / $site_w)) * $site_w }]
            set moved 1
          }
        }
      }
      if { $x + $w > $xmax } { continue }
      set y $ry
      set fit 1
      foreach inst $insts {
        if { ![plx_rails_fit $inst $rail $x $y] } { set fit 0; break }
        set y [expr { $y + [[$inst getMaster] getHeight] }]
      }
      if { !$fit } { continue }
      foreach inst $insts { $inst setPlacementStatus FIRM; incr n }
      lappend taken [list $x $ry [expr { $x + $w }] [expr { $ry + $h }]]
      set placed 1
      break
    }
    if { !$placed } { error "plx: no free rows fit the column of [llength $insts] slice(s) on $key" }
  }
  puts "plx: $n even-height instance(s) in [dict size $frames] column(s) on rows of their rails, fixed"
}

# um, >= the Metal2/Metal3 and Via1/Via2 spacings (global: ORFS sources hooks inside a proc)
set ::plx_rail_via_margin 0.5

# {xlo ylo xhi yhi} of every plx instance, grown by plx_rail_via_margin
proc plx_keepouts { } {
  set m [ord::microns_to_dbu $::plx_rail_via_margin]
  set out {}
  foreach inst [plx_instances] {
    set bb [$inst getBBox]
    lappend out [list [expr { [$bb xMin] - $m }] [expr { [$bb yMin] - $m }] \
      [expr { [$bb xMax] + $m }] [expr { [$bb yMax] + $m }]]
  }
  return $out
}

# VDD/VSS via stacks of the grid that overlap a plx keep-out: their vias and the DRCFILL
# patches pdngen adds to them for minimum area (destroy 1: cut them; 0: list them)
proc plx_rail_stacks { destroy } {
  set keep [plx_keepouts]
  set hits {}
  foreach name {VDD VSS} {
    set net [[ord::get_db_block] findNet $name]
    if { $net eq "NULL" } { continue }
    foreach sw [$net getSWires] {
      foreach b [$sw getWires] {
        if { ![$b isVia] && [$b getWireShapeType] ne "DRCFILL" } { continue }
        foreach k $keep {
          lassign $k xl yl xh yh
          if { [$b xMin] < $xh && [$b xMax] > $xl && [$b yMin] < $yh && [$b yMax] > $yl } {
            lappend hits "$name@[ord::dbu_to_microns [$b xMin]],[ord::dbu_to_microns [$b yMin]]"
            if { $destroy } { odb::dbSBox_destroy $b }
            break
          }
        }
      }
    }
  }
  return $hits
}

proc plx_cut_rail_stacks { } {
  puts "plx: cut [llength [plx_rail_stacks 1]] VDD/VSS grid via stack shapes over plx instances"
}

proc plx_vddh_grid { } {
  set names {}
  foreach inst [plx_instances] {
    $inst setPlacementStatus FIRM   ;# pdngen builds instance grids only over fixed cells
    lappend names [$inst getName]
  }
  if { $names eq {} } { return }
  set_voltage_domain -name {CORE} -power {VDD} -ground {VSS} -secondary_power {VDDH}
  define_pdn_grid -name {existing} -existing
  define_pdn_grid -macro -name {plx_vddh} -instances $names -grid_over_boundary \
    -voltage_domains {CORE} -halo {0}
  add_pdn_stripe -grid {plx_vddh} -layer {Metal4} -width {0.84} -pitch {4.8} -offset {1.2} \
    -nets {VDDH}
  add_pdn_connect -grid {plx_vddh} -layers {Metal3 Metal4}
  add_pdn_connect -grid {plx_vddh} -layers {Metal4 Metal5}
  pdngen
}

proc plx_check_vddh { } {
  set vias {}
  set net [[ord::get_db_block] findNet VDDH]
  if { $net ne "NULL" } {
    foreach sw [$net getSWires] {
      foreach b [$sw getWires] {
        if { [$b isVia] && [$b getBlockVia] ne "NULL" } {
          lappend vias [list [[[$b getBlockVia] getBottomLayer] getName] [$b xMin] [$b yMin] [$b xMax] [$b yMax]]
        }
      }
    }
  }
  foreach inst [plx_instances] {
    foreach box [plx_pin_boxes $inst VDDH] {
      lassign $box layer xl yl xh yh
      set n 0
      foreach v $vias {
        lassign $v vl vxl vyl vxh vyh
        if { $vl eq $layer && $vxl < $xh && $vxh > $xl && $vyl < $yh && $vyh > $yl } { incr n }
      }
      if { $n == 0 } {
        error "plx: [$inst getName] VDDH strap at y=[ord::dbu_to_microns $yl]..[ord::dbu_to_microns $yh]\
               has no via up to the VDDH grid"
      }
    }
  }
}

proc plx_check_instances { } {
  plx_check_rails
  plx_check_vddh
  set left [plx_rail_stacks 0]
  if { $left ne {} } {
    error "plx: [llength $left] VDD/VSS grid via stack shape(s) on plx instances, first [lindex $left 0]"
  }
  set per_master [dict create]
  foreach inst [plx_instances] { dict incr per_master [[$inst getMaster] getName] }
  set counts [lmap m [lsort [dict keys $per_master]] { string cat [dict get $per_master $m] " " $m }]
  puts "plx: [llength [plx_instances]] instances ([join $counts {, }]), every rail on a matching row boundary,\
        every VDDH strap via'd to the VDDH grid, no VDD/VSS grid via on a slice"
}

# Which hook sourced us: ORFS calls hooks through "source_step_tcl PRE|POST STEP".
proc plx_hook_point { } {
  for { set l [info level] } { $l > 0 } { incr l -1 } {
    set call [info level $l]
    if { [lindex $call 0] eq "source_step_tcl" } { return "[lindex $call 1]_[lindex $call 2]" }
  }
  return FINAL
}

switch [plx_hook_point] {
  PRE_FLOORPLAN { plx_freeze_outputs }
  PRE_DETAIL_PLACE { plx_place_even_height }
  POST_DETAIL_PLACE { plx_check_rails; plx_vddh_grid; plx_cut_rail_stacks; plx_check_instances }
  PRE_CTS { plx_dont_touch 0 }
  POST_CTS { plx_dont_touch 1; plx_check_instances }
  default {
    plx_check_instances
    set fills 0
    foreach inst [[ord::get_db_block] getInsts] {
      if { [string match plx_fill_* [[$inst getMaster] getName]] } { incr fills }
    }
    puts "plx: $fills plx_fill instances"
  }
}
