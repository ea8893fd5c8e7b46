* Stand-in header for the deck tests
.temp 27
.param vdd=1.0
.param rtop=1k
