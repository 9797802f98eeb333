package require tcltest 2
namespace import ::tcltest::*

test sample-pass {passes} -body { expr {1 + 1} } -result 2
test sample-miss {fails, listed as a miss} -body { expr {1 + 1} } -result 3
test sample-fail {fails, not listed} -body { expr {2 + 2} } -result 5

cleanupTests
