# ==============================================================================
# only.test  One pass and one listed failure
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

test listed-1 {sum} -body {expr {1 + 1}} -result 2
test listed-2 {wrong sum} -body {expr {1 + 1}} -result 3

cleanupTests
