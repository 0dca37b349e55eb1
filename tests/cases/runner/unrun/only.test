# ==============================================================================
# only.test  One pass
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

test unrun-1 {sum} -body {expr {1 + 1}} -result 2

cleanupTests
