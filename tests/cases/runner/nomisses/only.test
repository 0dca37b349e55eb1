# ==============================================================================
# only.test  One pass, but no misses file
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

test nomisses-1 {sum} -body {expr {1 + 1}} -result 2

cleanupTests
