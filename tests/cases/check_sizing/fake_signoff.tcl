lassign $argv log code
set channel [open $log r]
puts -nonewline [read $channel]
close $channel
exit $code
