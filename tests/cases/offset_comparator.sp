* ideal comparator with an input offset of {off} mV, for tests/test_offset_search.py
* OUT rises and OUTB falls where SBL stands more than off above SBLB, as in the sense amplifier.
.param vdd=1.2
.param dv=0
VVDD vdd 0 {vdd}
VSBL sbl 0 {vdd - max(-dv, 0) * 1m}
VSBLB sblb 0 {vdd - max(dv, 0) * 1m}
BOUT out 0 v = {vdd} / 2 * (1 + tanh((v(sbl) - v(sblb) - {off} * 1m) * 1e5))
BOUTB outb 0 v = {vdd} / 2 * (1 - tanh((v(sbl) - v(sblb) - {off} * 1m) * 1e5))
