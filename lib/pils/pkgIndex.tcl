package ifneeded pils 0.1 [list source [file join $dir pils.tcl]]
