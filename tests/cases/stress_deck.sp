small deck for the stress tests
xdut a b vdd 0 clk boost
xother a c vdd 0 clk other
.end
