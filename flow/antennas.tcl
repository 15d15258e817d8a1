set root [file normalize [file join [file dirname [info script]] ..]]
read_db [file join $root build flow results ihp-sg13g2 controller base 6_final.odb]
check_antennas
