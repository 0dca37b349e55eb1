# ==============================================================================
# empty.test  No test at all
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv


cleanupTests
