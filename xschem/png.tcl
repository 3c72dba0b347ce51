# xschem --script: writes the loaded schematic to $env(PNG_OUT) at 0.8 pixel per unit
xschem select_all
lassign [xschem get bbox_selected] x1 y1 x2 y2
xschem unselect_all
set x1 [expr {$x1 - 40}]
set y1 [expr {$y1 - 40}]
set x2 [expr {$x2 + 40}]
set y2 [expr {$y2 + 40}]
set width [expr {int(($x2 - $x1) * 0.8)}]
set height [expr {int(($y2 - $y1) * 0.8)}]
xschem print png $env(PNG_OUT) $width $height $x1 $y1 $x2 $y2
xschem exit closewindow force
