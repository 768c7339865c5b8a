* opxtalk: $title
$header

vvdd vdd 0 $vdd
vvss vss 0 0
viovdd iovdd 0 $iovdd
viovss iovss 0 0
vin $input 0 pwl($pwl)
$sources
xdut $ports $cell
cload $output 0 $load

$control
.end
