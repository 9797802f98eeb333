package require tcltest 2
namespace import ::tcltest::*

test skipped-one {never runs} -constraints nothere -body { expr {1} } -result 1

cleanupTests
