* Default trim word of the band-to-bias map, chosen at typical for about 85 MHz/V.
* Every bench that runs untrimmed reads it from here, SPICE decks and Tcl alike.
.param trim_offset=33 trim_slope=3
