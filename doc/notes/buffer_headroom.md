# Buffer input headroom at ss_cold

The first cut of the buffer used the plain plan, an NMOS pair with a PMOS mirror load and a PMOS second stage. At ss_cold (1.62 V, -40 C) a PMOS diode at 10 uA takes 1.16 V, so the pair's drains sat near 0.46 V while the input reached 1.20 V at the top of a 200 mVpp swing. The pair then runs out of drain voltage.

We fixed it in two steps. An NMOS follower now drives the mirror gates from the diode-side drain, which lifts that drain by one Vgs (1.14 V at ss_cold). The second stage became an NMOS common-source stage, so the other drain sits one NMOS Vgs up. With a wide second stage that Vgs was only 0.74 V at ff_cold, and THD of the buffer alone was -41 dBc there. A second stage of W/L = 8/0.5 in moderate inversion raised it and gave -55 dBc at ff_cold and -77 dBc at ss_cold (100 mV peak at 200 kHz, buffer alone), with a phase margin of 72 to 81 degrees over the four corners.

The low-noise sizing (Buffer noise, section Fix) keeps this scheme. It narrows the second stage to 6/0.5, which lifts out1 enough to cover the wider pair, and widens the bias mirrors to 8/2 so that the tail and the follower sink keep their drain voltage at ss_cold. THD of the buffer alone is now -61 dBc at ff_cold and -80 dBc at ss_cold, with a phase margin of 74 to 87 degrees. The smallest input-stage margin over vcm +- 100 mV is 54 mV (xm2 at ff_cold), and 65 mV at ss_cold (xmsf).
