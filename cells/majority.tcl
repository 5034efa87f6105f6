namespace eval cells {}

# MAJORITY
# The mirror gate gives the complement of the majority, and an inverter
# restores it. Both networks run in one row on the gates A B C A B, the
# series pair A B on the left and C over A and B in parallel on the right.
# The node under C (n2 below, p2 above) comes back from the row's far end
# on its own track.
proc cells::majority {} {
    set blocks {
        {2000 {{A 5} {B 6} {C 7} {A 5} {B 6}}
            {{VSS VDD} {- -} {{YB 2} {YB 2}} {{n2 1} {p2 3}} {VSS VDD} {{n2 1} {p2 3}}}}
        {2000 {{YB 2}} {{VSS VDD} {{Y 4} {Y 4}}}}
    }
    set cell [cabrel::block_cell $blocks 2000 2000 800 {{A 5} {B 6} {C 7}} {Y 4}]
    return [dict merge $cell [dict create name majority]]
}
