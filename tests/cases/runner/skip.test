package require tcltest
namespace import ::tcltest::*
test kept {passes} -body {expr {1}} -result 1
test dropped {skipped by a constraint} -constraints nothere -body {expr {1}} -result 1
cleanupTests
