# ==============================================================================
# second.test  One passing test
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

test clean-3 {length} -body {string length abc} -result 3

cleanupTests
