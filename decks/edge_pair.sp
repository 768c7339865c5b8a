* opxtalk: $title
$header

vvdd vdd 0 $vdd
vvss vss 0 0
viovdd iovdd 0 $iovdd
viovss iovss 0 0
$sources
xdut $ports $cell
cload $output 0 $load
$fixture

$control
.end
