package require tcltest
namespace import ::tcltest::*
test good {passes} -body {expr {1 + 1}} -result 2
test bad {fails} -body {expr {1 + 1}} -result 3
cleanupTests
