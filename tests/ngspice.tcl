# ngspice in batch for the tests: one thread, one throw-away folder per run

proc ngspice_run {text} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    close [file tempfile folder odcml_ngspice]
    file delete $folder
    file mkdir $folder
    try {
        file copy $spiceinit [file join $folder .spiceinit]
        set channel [open [file join $folder deck.sp] w]
        puts $channel $text
        close $channel
        set env(PDK) ihp-sg13g2
        set here [pwd]
        cd $folder
        try {
            exec ngspice -b deck.sp 2>@1
        } finally {
            cd $here
        }
    } finally {
        file delete -force $folder
    }
}
