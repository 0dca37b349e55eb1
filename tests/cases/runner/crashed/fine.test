# ==============================================================================
# fine.test  One passing test
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

test crashed-2 {sum} -body {expr {1 + 1}} -result 2

cleanupTests
