# ==============================================================================
# only.test  Two passes, one of them listed
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

test stale-1 {sum} -body {expr {1 + 1}} -result 2
test stale-2 {sum again} -body {expr {2 + 2}} -result 4

cleanupTests
