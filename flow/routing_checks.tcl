# SETTINGS
foreach name {FLOW_ODB FLOW_ANTENNA_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
}
read_db $::env(FLOW_ODB)
set block [ord::get_db_block]

# ANTENNAS
set antenna_nets [check_antennas -report_file $::env(FLOW_ANTENNA_REPORT)]
if {![string is integer -strict $antenna_nets]} {
    error "check_antennas returned '$antenna_nets'"
}
puts "antenna_nets = $antenna_nets"

# UNROUTED NETS
# A signal net with two or more terminals and no wire is open.
set unrouted 0
foreach net [$block getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
        continue
    }
    set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$terminals > 1 && [$net getWire] eq "NULL"} {
        puts "unrouted: [$net getName]"
        incr unrouted
    }
}
if {$unrouted == 0 && ![$block designIsRouted 1]} {
    error "the database reports unrouted nets that the net count missed"
}
puts "unrouted_nets = $unrouted"
