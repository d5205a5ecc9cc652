#-------------------------------------------------------------------------------
# final.tcl  Unrouted nets of the final layout
#-------------------------------------------------------------------------------
# A signal net with two or more pins and no wire is unrouted. The count goes
# into the final report's log, beside the router's DRC and antenna counts.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    if {[$net getITermCount] + [$net getBTermCount] < 2} {
        continue
    }
    if {[$net getWire] eq "NULL"} {
        puts "unrouted net: [$net getName]"
        incr unrouted
    }
}
puts "unrouted nets = $unrouted"
