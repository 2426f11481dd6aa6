# stands in for a test suite: prints what the case file holds, exits with its code
set file [open [lindex $argv 0]]
set text [read $file]
close $file
puts -nonewline $text
exit [lindex $argv 1]
