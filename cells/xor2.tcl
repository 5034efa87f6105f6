namespace eval cells {}

# XOR2
# Inverters give AB and BB, and an AOI22 on A B and on AB BB gives the
# exclusive OR. Its nmos pairs are in series on either side of the output,
# and its pmos pairs in parallel on either side of the node p between them.
proc cells::xor2 {} {
    set blocks {
        {2000 {{A 5}} {{VSS VDD} {{AB 1} {AB 1}}}}
        {2000 {{B 6}} {{VSS VDD} {{BB 4} {BB 4}}}}
        {2000 {{A 5} {B 6} {BB 4} {AB 1}}
            {{VSS {p 3}} {- VDD} {{Y 2} {p 3}} {- {Y 2}} {VSS {p 3}}}}
    }
    set cell [cabrel::block_cell $blocks 2000 2000 800 {{A 5} {B 6}} {Y 2}]
    return [dict merge $cell [dict create name xor2]]
}
