* rinola with the sar input model and the bench reference
.include ../netlist/rinola.spice
.include fixture.spice

xdut vdd 0 vref vip vout unity trim5 trim4 trim3 trim2 trim1 trim0 pd rinola
