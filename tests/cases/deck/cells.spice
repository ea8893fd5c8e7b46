* Stand-in cell for the deck tests
.subckt divider top mid bottom
r1 top mid {rtop}
r2 mid bottom 3k
.ends divider
