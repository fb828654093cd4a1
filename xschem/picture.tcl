# SVG picture of the loaded schematic, framed on its wires, instances and texts

proc picture_frame {path side top} {
  set x1 1e9
  set y1 1e9
  set x2 -1e9
  set y2 -1e9
  set channel [open $path]
  set lines [split [read $channel] \n]
  close $channel
  foreach line $lines {
    set points {}
    if {[regexp {^N (\S+) (\S+) (\S+) (\S+) } $line -> ax ay bx by]} {
      set points [list $ax $ay $bx $by]
    } elseif {[regexp {^C \{[^\}]*\} (\S+) (\S+) } $line -> ax ay]} {
      set points [list $ax $ay]
    } elseif {[regexp {^T \{([^\}]*)\} (\S+) (\S+) \S+ \S+ (\S+) } $line -> text ax ay size]} {
      # A character of size 1 is about 25 units wide
      set points [list $ax $ay [expr {$ax + [string length $text] * 25 * $size}] $ay]
    }
    foreach {x y} $points {
      set x1 [expr {min($x1, $x)}]
      set y1 [expr {min($y1, $y)}]
      set x2 [expr {max($x2, $x)}]
      set y2 [expr {max($y2, $y)}]
    }
  }
  return [list [expr {$x1 - $side}] [expr {$y1 - $top}] [expr {$x2 + $side}] [expr {$y2 + $top}]]
}

# The side margin leaves room for the names of pins drawn at the edges
proc picture {out {side 200} {top 60}} {
  lassign [picture_frame [xschem get schname] $side $top] x1 y1 x2 y2
  xschem print svg $out [expr {round($x2 - $x1)}] [expr {round($y2 - $y1)}] $x1 $y1 $x2 $y2
}
