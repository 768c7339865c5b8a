* opxtalk: $title
$header

vvdd vdd 0 $vdd
vvss vss 0 0
viovdd iovdd 0 $iovdd
viovss iovss 0 0
$sources
xdriver $driver_ports $driver

* the line, its coupling grounded, from near to far
$ladder

* the receiver on the far end
$receiver
.save $saved

$control
.end
