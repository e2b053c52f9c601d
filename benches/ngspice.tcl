# ngspice for the decks that a command bench writes in its run folder

# one thread, the kit's compiled devices and any more, and the project root on the include path
proc write_spiceinit {work root {osdi {}}} {
    global env
    set pdk [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set init [open [file join $work .spiceinit] w]
    puts $init "set num_threads=1"
    puts $init "set ng_nomodcheck"
    foreach device {psp103 psp103_nqs r3_cmc mosvar} {
        puts $init "osdi [file join $pdk $device.osdi]"
    }
    foreach file $osdi {
        puts $init "osdi $file"
    }
    puts $init "setcs sourcepath = ( \$sourcepath '$root' )"
    close $init
}

# one deck in batch mode; a failure ends the bench
proc run_deck {bench work name} {
    set deck [file join $work $name.sp]
    set log [file join $work $name.log]
    if {[catch {exec -ignorestderr sh -c "cd '$work' && ngspice -b '$deck' > '$log' 2>&1"} message]} {
        puts stderr "$bench bench: ngspice failed on $name: $message (see $log)"
        exit 1
    }
    return $log
}
