* ==============================================================================
* model_enable.inc : array enables from a code voltage
* ==============================================================================

* Unit k is on when v(code) exceeds k + 1 and off below k, so an integer code
* sets a thermometer pattern and a code edge of 100 ps gives an EN edge of
* 100 ps, as the controller's dac_bridge does. These sources belong to the
* bench and stand in for the controller only.
ben0  en0  0 v = {vdd} * min(max(v(code) - 0, 0), 1)
ben1  en1  0 v = {vdd} * min(max(v(code) - 1, 0), 1)
ben2  en2  0 v = {vdd} * min(max(v(code) - 2, 0), 1)
ben3  en3  0 v = {vdd} * min(max(v(code) - 3, 0), 1)
ben4  en4  0 v = {vdd} * min(max(v(code) - 4, 0), 1)
ben5  en5  0 v = {vdd} * min(max(v(code) - 5, 0), 1)
ben6  en6  0 v = {vdd} * min(max(v(code) - 6, 0), 1)
ben7  en7  0 v = {vdd} * min(max(v(code) - 7, 0), 1)
ben8  en8  0 v = {vdd} * min(max(v(code) - 8, 0), 1)
ben9  en9  0 v = {vdd} * min(max(v(code) - 9, 0), 1)
ben10 en10 0 v = {vdd} * min(max(v(code) - 10, 0), 1)
ben11 en11 0 v = {vdd} * min(max(v(code) - 11, 0), 1)
ben12 en12 0 v = {vdd} * min(max(v(code) - 12, 0), 1)
ben13 en13 0 v = {vdd} * min(max(v(code) - 13, 0), 1)
ben14 en14 0 v = {vdd} * min(max(v(code) - 14, 0), 1)
ben15 en15 0 v = {vdd} * min(max(v(code) - 15, 0), 1)
ben16 en16 0 v = {vdd} * min(max(v(code) - 16, 0), 1)
ben17 en17 0 v = {vdd} * min(max(v(code) - 17, 0), 1)
ben18 en18 0 v = {vdd} * min(max(v(code) - 18, 0), 1)
ben19 en19 0 v = {vdd} * min(max(v(code) - 19, 0), 1)
ben20 en20 0 v = {vdd} * min(max(v(code) - 20, 0), 1)
ben21 en21 0 v = {vdd} * min(max(v(code) - 21, 0), 1)
ben22 en22 0 v = {vdd} * min(max(v(code) - 22, 0), 1)
ben23 en23 0 v = {vdd} * min(max(v(code) - 23, 0), 1)
ben24 en24 0 v = {vdd} * min(max(v(code) - 24, 0), 1)
ben25 en25 0 v = {vdd} * min(max(v(code) - 25, 0), 1)
ben26 en26 0 v = {vdd} * min(max(v(code) - 26, 0), 1)
ben27 en27 0 v = {vdd} * min(max(v(code) - 27, 0), 1)
ben28 en28 0 v = {vdd} * min(max(v(code) - 28, 0), 1)
ben29 en29 0 v = {vdd} * min(max(v(code) - 29, 0), 1)
ben30 en30 0 v = {vdd} * min(max(v(code) - 30, 0), 1)
ben31 en31 0 v = {vdd} * min(max(v(code) - 31, 0), 1)
