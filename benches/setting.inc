* static control word for the filter: range and DAC word from rngp, manp, expp, power-down from pdp
.func bit(word, index) = {floor(word/2**index) - 2*floor(word/2**(index+1))}
.param rngp = 1 manp = 128 expp = 0 pdp = 0
Vrng  rng  0 {vdd*rngp}
Vman0 man0 0 {vdd*bit(manp, 0)}
Vman1 man1 0 {vdd*bit(manp, 1)}
Vman2 man2 0 {vdd*bit(manp, 2)}
Vman3 man3 0 {vdd*bit(manp, 3)}
Vman4 man4 0 {vdd*bit(manp, 4)}
Vman5 man5 0 {vdd*bit(manp, 5)}
Vman6 man6 0 {vdd*bit(manp, 6)}
Vman7 man7 0 {vdd*bit(manp, 7)}
Vexp0 exp0 0 {vdd*bit(expp, 0)}
Vexp1 exp1 0 {vdd*bit(expp, 1)}
Vexp2 exp2 0 {vdd*bit(expp, 2)}
Vpd   pd   0 {vdd*pdp}
