package require tcltest
namespace import ::tcltest::*
test one {passes} -body {expr {1 + 1}} -result 2
test two {passes} -body {expr {2 + 2}} -result 4
cleanupTests
