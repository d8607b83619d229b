# One passing and one failing test for tests/test_run.py
package require tcltest
namespace import -force ::tcltest::*

test pair-sum {two plus two} -body {expr {2 + 2}} -result 4
test pair-wrong {a result that cannot match} -body {expr {2 + 2}} -result 5

cleanupTests
