# wo::views::macro on a LEF text

package require tcltest 2.5
namespace import -force ::tcltest::*
set cases [file join [file dirname [file normalize [info script]]] cases]
lappend auto_path [file join [file dirname [file dirname $cases]] tcl]
package require wo

set lef [file join $cases views cells.lef]

# Refuse a missing MACRO
test views-macro-missing {a LEF without the MACRO is refused} -body {
    wo::views::macro $lef fill_2
} -returnCodes error -match glob -result "wo: */cells.lef holds no MACRO fill_2"

test views-macro-stem {a MACRO whose name only starts with the cell name is not taken} -body {
    wo::views::macro $lef fill
} -returnCodes error -match glob -result "wo: */cells.lef holds no MACRO fill"

# Cut out one MACRO section
test views-macro-first {the first MACRO comes back on its own} -body {
    wo::views::macro $lef fill_10
} -result {MACRO fill_10
  CLASS CORE SPACER ;
  FOREIGN fill_10 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.800 BY 2.940 ;
  SITE dense7 ;
END fill_10}

# fill_10 comes first in the file, and its MACRO line starts with MACRO fill_1
test views-macro-section {the MACRO with pins comes back exactly} -body {
    wo::views::macro $lef fill_1
} -result {MACRO fill_1
  CLASS CORE SPACER ;
  FOREIGN fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 2.940 ;
  SYMMETRY X Y ;
  SITE dense7 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 2.810 0.480 3.070 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.130 0.480 0.130 ;
    END
  END VSS
END fill_1}

cleanupTests
