RC divider with a missing cell
.include parts/supply.inc
x1 in out 0 nosuchcell
.end
