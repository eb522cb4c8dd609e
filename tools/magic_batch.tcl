# Runs the script named in MAGIC_SCRIPT and exits non-zero on any error, which Magic alone would swallow
if {[catch {source $::env(MAGIC_SCRIPT)} message]} {
    puts stderr "error: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
