# ota_prog mirror headroom

With plain PMOS diodes in mirrors 1 and 2, the pair's drains sit one PMOS diode below vdd, which is 1.16 V at ss_cold even at low current density. That leaves the NMOS pair and its triode devices without drain voltage at the top of a 100 mV input peak around vcm = 0.68 vdd.

Mirrors 1 and 2 are therefore level-shifted. An NMOS follower (xf1, xf2) drives the PMOS gates from the pair's drain, so the drain sits one NMOS Vgs above the gates. The follower's bias and the capacitor on its loop were later changed, and the loop's step response is now a bench of its own (doc/notes/ota_mirrors.md).
