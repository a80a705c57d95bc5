package require tcltest 2
namespace import ::tcltest::*

test pair-1.0 {a case that passes} -body {expr {1 + 1}} -result 2
test pair-1.1 {a first case that fails} -body {expr {1 + 1}} -result 3
test pair-1.2 {a second case that fails} -body {expr {1 + 1}} -result 4

cleanupTests
