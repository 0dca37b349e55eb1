# ==============================================================================
# broken.test  An error before the tally
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

test crashed-1 {sum} -body {expr {1 + 1}} -result 2
error "set-up failed"

cleanupTests
