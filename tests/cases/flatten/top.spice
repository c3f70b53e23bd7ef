* two-leaf core for the flattener
.subckt core vcc vss in out
Xstage in mid vcc vss stage
Xload  mid out vss     load
.ends core
