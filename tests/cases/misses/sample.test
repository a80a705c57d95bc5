package require tcltest 2
namespace import ::tcltest::*

test sample-1.0 {a case that passes} -body {expr {1 + 1}} -result 2
test sample-1.1 {a case that fails} -body {expr {1 + 1}} -result 3

cleanupTests
