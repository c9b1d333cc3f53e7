# ----------------------------------------------------------------------
# stamp.tcl  commit label for the datasheet plots
# ----------------------------------------------------------------------
# The commit, marked +changes where the sources differ from it
proc stamp {command view} {
    set commit [exec git rev-parse --short HEAD]
    set sources {spice rtl benches meas model plots layout signoff/serpa.toml
                 signoff/serpa.limits.toml}
    if {[exec git status --porcelain -- {*}$sources] ne ""} {
        append commit "+changes"
    }
    return "$command, commit $commit, $view"
}
