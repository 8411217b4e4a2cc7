* whole DAC with its references, bias, load and input drivers

XDUT vdd 0 vrefl vrefh ibias d0 d1 d2 d3 d4 d5 d6 d7 fast en vout blatap

* REFERENCES AND BIAS
VREFL srefl 0 0.3
RREFL srefl vrefl 10
VREFH srefh 0 1.5
RREFH srefh vrefh 10
VBIAS sbias 0 {vdd}
IBIAS sbias ibias 5u

* LOAD
CLOAD vout 0 5p
RLOAD vout 0 1meg

* DIGITAL INPUTS
* every pin is driven through 500 Ohm from a source with 1 ns edges
RD0 sd0 d0 500
RD1 sd1 d1 500
RD2 sd2 d2 500
RD3 sd3 d3 500
RD4 sd4 d4 500
RD5 sd5 d5 500
RD6 sd6 d6 500
RD7 sd7 d7 500
RFAST sfast fast 500
REN sen en 500
