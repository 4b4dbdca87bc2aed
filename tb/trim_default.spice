* Default trim word of the band-to-bias map, chosen at typical for about 85 to 95 MHz/V.
* Every bench that runs untrimmed reads it from here, SPICE decks and Tcl alike.
.param trim_offset=36 trim_slope=3
