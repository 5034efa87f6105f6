magic
tech sky130A
timestamp 0
<< mvndiff >>
rect 0 0 400 100
use rings_nochild child1
timestamp 0
transform 1 0 0 0 1 0
box 0 0 100 100
<< end >>
