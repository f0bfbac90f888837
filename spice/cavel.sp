.subckt cavel inp inn outp outn code0 code1 code2 code3 code4 code5 range_hi vcc vddd gnd
* every common-mode sense joins its own ladder node here; benches that break those loops use cavel_core
xcore inp inn outp outn code0 code1 code2 code3 code4 code5 range_hi
+ v1p v1n v1p v1n i2p i2n i2p i2n v3p v3n v3p v3n i4p i4n i4p i4n v5p v5n v5p v5n vcc vddd gnd cavel_core
.ends cavel
