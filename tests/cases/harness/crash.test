package require tcltest 2
namespace import ::tcltest::*

test crash-pass {passes before the file dies} -body { expr {1} } -result 1
exit 3
