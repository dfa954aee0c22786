* fallback for an operating point that Newton, gmin and source stepping can't find
* A 300 us transient lets the start-up and both loops settle. The supply is switched on at once:
* after a ramped fallback, ngspice solved the next operating point with every source at zero
* (doc/notes/bench-operating-point.md).
optran 1 1 1 100n 300u 0
