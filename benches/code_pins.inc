* CODE TO PINS
* The code is one DC source, so a DC sweep or an alter sets all eight pins at once. Bit i of code c is
* floor((c + 0.5)/2^i) mod 2.
VCODE word 0 0
BD0 sd0 0 v = {vdd}*(floor((v(word)+0.5)/1) - 2*floor((v(word)+0.5)/2))
BD1 sd1 0 v = {vdd}*(floor((v(word)+0.5)/2) - 2*floor((v(word)+0.5)/4))
BD2 sd2 0 v = {vdd}*(floor((v(word)+0.5)/4) - 2*floor((v(word)+0.5)/8))
BD3 sd3 0 v = {vdd}*(floor((v(word)+0.5)/8) - 2*floor((v(word)+0.5)/16))
BD4 sd4 0 v = {vdd}*(floor((v(word)+0.5)/16) - 2*floor((v(word)+0.5)/32))
BD5 sd5 0 v = {vdd}*(floor((v(word)+0.5)/32) - 2*floor((v(word)+0.5)/64))
BD6 sd6 0 v = {vdd}*(floor((v(word)+0.5)/64) - 2*floor((v(word)+0.5)/128))
BD7 sd7 0 v = {vdd}*(floor((v(word)+0.5)/128) - 2*floor((v(word)+0.5)/256))
