* Operating-point guess for the PTAT core
* Newton starts every node at 0 V, which forward-biases the core's npn diodes by the whole supply. Under some
* mismatch draws gmin and source stepping then fail at xbias.e1, so the op starts with the emitters one Vbe
* below vdd. The guess is released before the solution is accepted, and the ramp benches, which prove the
* start-up, do not use it.
.nodeset v(xdut.xbias.e1)=2.6 v(xdut.xbias.e2)=2.65 v(xdut.xbias.s2)=2.6
