# ==============================================================================
# first.test  Two passing tests
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

test clean-1 {sum} -body {expr {1 + 1}} -result 2
test clean-2 {join} -body {join {a b} -} -result a-b

cleanupTests
