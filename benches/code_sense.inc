* ==============================================================================
* code_sense.inc : counter code as a bench voltage
* ==============================================================================

* Thermometer code in units, read from the array's enable nets. This sense
* source belongs to the bench and loads nothing.
bcode code 0 v = (
+ v(xdut.en0) + v(xdut.en1) + v(xdut.en2) + v(xdut.en3) + v(xdut.en4) + v(xdut.en5) + v(xdut.en6) + v(xdut.en7) +
+ v(xdut.en8) + v(xdut.en9) + v(xdut.en10) + v(xdut.en11) + v(xdut.en12) + v(xdut.en13) + v(xdut.en14) + v(xdut.en15) +
+ v(xdut.en16) + v(xdut.en17) + v(xdut.en18) + v(xdut.en19) + v(xdut.en20) + v(xdut.en21) + v(xdut.en22) + v(xdut.en23) +
+ v(xdut.en24) + v(xdut.en25) + v(xdut.en26) + v(xdut.en27) + v(xdut.en28) + v(xdut.en29) + v(xdut.en30) + v(xdut.en31)
+ ) / {vdd}
