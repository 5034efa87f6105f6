magic layout
tech sky130A
timestamp 0
<< mvndiff >>
rect 0 0 400 100
<< end >>
