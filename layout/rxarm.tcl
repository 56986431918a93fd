# RECEIVE ARM
# The transmit arm's cells without the trim bank, drawn in the same frame,
# so the whole core places it flipped across J from the transmit core.
# Returns the right edge, the outer edge, the pins and the RF returns.
proc draw_rxarm {cell} {
    set arm [draw_arm $cell rx]
    set right [dict get $arm right]
    set pins [dict get $arm pins]
    lappend pins {*}[band_lines $pins $right {crx ctx}]
    lassign [outer_edge $pins [dict get $arm top] {r1 r2} $right [dict get $arm grounds] [dict get $arm doubled]] edge added returns
    return [dict create right $right top $edge pins [concat $pins $added] returns $returns]
}
