blatap supply rejection at code 128, fast mode
.include $ROOT/circuits/blatap_core.spice
.include $ROOT/circuits/blatap_coarse.spice
.include $ROOT/circuits/blatap.spice
.include $ROOT/benches/fixture.inc

VDD vdd 0 dc {vdd} ac 1
VEN sen 0 {vdd}
VFAST sfast 0 {vdd}
VD0 sd0 0 0
VD1 sd1 0 0
VD2 sd2 0 0
VD3 sd3 0 0
VD4 sd4 0 0
VD5 sd5 0 0
VD6 sd6 0 0
VD7 sd7 0 {vdd}

.control
ac dec 20 100 100meg
let gain_db = db(v(vout))
set wr_singlescale
set wr_vecnames
wrdata psrr.txt gain_db
meas ac g10k find gain_db at=10k
meas ac g1m find gain_db at=1meg
let at_10k_db = -g10k
let at_1m_db = -g1m
echo "at_10k_db = $&at_10k_db"
echo "at_1m_db = $&at_1m_db"
.endc
.end
