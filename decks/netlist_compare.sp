* opxtalk: $title
$header

vvdd vdd 0 $vdd
vvss vss 0 0
viovdd iovdd 0 $iovdd
viovss iovss 0 0
vc2p c2p 0 pwl($pwl)
xdut vss vdd iovss iovdd c2p pad $cell
cload pad 0 $load

$control
.end
