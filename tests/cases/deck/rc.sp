RC divider with a nested include
.include parts/supply.inc

* Divider and its load
x1 in out 0 divider

.control
op
print v(out)
.endc
.end
