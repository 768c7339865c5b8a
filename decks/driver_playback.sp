* opxtalk: $title
.include $library

$instances

$control
.end
