# Run one cell's drawing script (DP_SCRIPT) in batch; prints DRAW_OK or DRAW_ERROR <message>.
if {[catch {source $::env(DP_SCRIPT)} err]} {
    puts "DRAW_ERROR [lindex [split $::errorInfo \n] 0]"
} else {
    puts "DRAW_OK"
}
quit -noprompt
