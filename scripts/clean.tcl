# removes what the build made
file delete -force [file join [file dirname [info script]] .. build]
