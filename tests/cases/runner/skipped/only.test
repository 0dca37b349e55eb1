# ==============================================================================
# only.test  One pass and one skipped test
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

testConstraint neverTrue 0
test skipped-1 {sum} -body {expr {1 + 1}} -result 2
test skipped-2 {skipped sum} -constraints neverTrue -body {expr {1 + 1}} -result 2

cleanupTests
