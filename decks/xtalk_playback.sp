* opxtalk: $title
$header

vvdd vdd 0 $vdd
vvss vss 0 0
viovdd iovdd 0 $iovdd
viovss iovss 0 0

* inputs of the pads
$sources

* drivers at the near ends
$drivers

* the line pair from near (a0, v0) to far
$ladder

* receivers at the far ends
$receivers
.save $saved

$control
.end
