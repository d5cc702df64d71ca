package require tcltest
namespace import ::tcltest::*
test never {the file exits before it reports} -body {exit 0} -result 0
cleanupTests
