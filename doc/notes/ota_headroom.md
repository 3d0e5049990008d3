# ota_prog mirror headroom

With plain PMOS diodes in mirrors 1 and 2, the pair's drains sit one PMOS diode below vdd, which is 1.16 V at ss_cold even at low current density. That leaves the NMOS pair and its triode devices without drain voltage at the top of a 100 mV input peak around vcm = 0.68 vdd.

Mirrors 1 and 2 are therefore level-shifted. An NMOS follower (xf1, xf2) drives the PMOS gates from the pair's drain, biased by eight reference units, so the drain sits one NMOS Vgs above the gates. A 20 um MIM capacitor from each drain to its gate node (xcc1, xcc2) is placed on that local loop. The loop's stability has not been shown by a step or loop-gain run yet, and that run stays open with the thd and dr rows on the pending list.
