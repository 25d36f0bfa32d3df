# run by layout/antenna.py, which reads what this prints

# paint that carries a net on each plane that the antenna rules cover
array set plane_types {
    active {poly,pc,nfet,pfet}
    locali {li,rli,mcon,pc,ndc,pdc,psc,nsc,ndic,pdic}
    metal1 {m1,rm1,mcon,via1}
    metal2 {m2,rm2,via1,via2}
    metal3 {m3,rm3,via2,via3}
    metal4 {m4,rm4,via3,via4}
    metal5 {m5,rm5,via4}
}
set gate_types {nfet,pfet,poly}

# magic prints through puts, so its messages can be caught this way
proc captured {command} {
    global caught
    set caught {}
    rename puts magic_puts
    proc puts {args} {
        global caught
        append caught [lindex $args end]
    }
    set failed [catch {uplevel 1 $command} message]
    rename puts {}
    rename magic_puts puts
    if {$failed} {
        error $message
    }
    return $caught
}

# the box is set again for every query because box values takes lambda but gives internal units
proc nets_in_area {index types} {
    feedback find $index
    select clear
    select area $types
    if {[catch {getnode} nodes]} {
        return {}
    }
    return [lsort -unique $nodes]
}

crashbackups stop
drc off
set cell $env(ANTENNA_CELL)

if {[catch {
    gds read $env(ANTENNA_GDS)
    if {[cellname list exists $cell] eq 0} {
        error "$cell is not in $env(ANTENNA_GDS)"
    }
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    puts "antenna bbox [box values]"
    puts "antenna scale [cif scale output]"

    extract do local
    extract all

    # extraction warnings, set aside so that only antenna errors remain
    set count [feedback count]
    for {set index 1} {$index <= $count} {incr index} {
        set text [string trim [captured [list feedback find $index]]]
        puts "antenna warning [box values] $text"
    }
    feedback clear

    antennacheck debug
    antennacheck

    set count [feedback count]
    puts "antenna feedback $count"
    for {set index 1} {$index <= $count} {incr index} {
        set text [captured [list feedback find $index]]
        set box [box values]
        if {![regexp {plane (\S+)} $text -> plane]} {
            error "feedback area $index reads '$text'"
        }
        set nets {}
        if {[info exists plane_types($plane)]} {
            set nets [nets_in_area $index $plane_types($plane)]
        }
        set kind wire
        if {$nets eq {}} {
            set nets [nets_in_area $index $gate_types]
            set kind gate
        }
        puts "antenna area $index $box $plane $kind $nets"
    }
} message]} {
    puts "antenna error $message"
} else {
    puts "antenna done"
}
quit -noprompt
