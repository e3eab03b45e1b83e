# ngspice process pool

namespace eval characterise {
    variable pool
}

proc characterise::processor_count {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "characterise: nproc gives no processor count"
    }
    return $count
}

# Parallel deck runs
proc characterise::run_jobs {folders slots} {
    variable pool
    array unset pool
    set pool(queue) $folders
    set pool(running) 0
    set pool(failed) {}
    set pool(slots) $slots
    start_jobs
    while {$pool(running) > 0} {
        vwait characterise::pool(running)
    }
    return $pool(failed)
}

proc characterise::start_jobs {} {
    variable pool
    while {$pool(running) < $pool(slots) && [llength $pool(queue)] > 0} {
        set folder [lindex $pool(queue) 0]
        set pool(queue) [lrange $pool(queue) 1 end]
        # stdbuf keeps run.log line by line, since the deck's own stage
        # scripts read it while ngspice runs. The shell stays as the parent,
        # so the pipe closes only when ngspice has ended.
        set script {cd "$1" && SPICE_USERINIT_DIR="$PWD" stdbuf -oL -eL ngspice -b deck.sp > run.log 2>&1}
        set channel [open |[list sh -c $script sh $folder] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list characterise::job_readable $channel $folder [clock milliseconds]]
        incr pool(running)
    }
}

proc characterise::job_readable {channel folder start} {
    variable pool
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend pool(failed) $folder $message
    }
    puts [format "%s: %.1f s" $folder [expr {([clock milliseconds] - $start) / 1000.0}]]
    incr pool(running) -1
    start_jobs
}
