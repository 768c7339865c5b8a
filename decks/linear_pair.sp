* opxtalk: $title
* The line pair as a ladder of uniform segments, driven by Thevenin sources and loaded by the receivers' pis.

$ladder

$drivers

$receivers

$control
.end
