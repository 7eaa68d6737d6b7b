Control amplifier flicker noise from the class-AB bias
=======================================================

The first cut of the control amplifier had 5.6 uV/rtHz at 1 Hz input-referred,
against the 4 uV/rtHz of its budget. The input pair was not the cause. The
floating class-AB source injects its current at the first-stage output through
one PMOS source (1 uA) and removes it through one NMOS sink (1 uA), and the
flicker noise of these two small mirrors and of their reference diodes reaches
the input divided only by the pair's gm. With both replaced by ideal sources in
a scratch run the noise fell to 2.7 uV/rtHz.

We halved the floating source to 0.5 uA and doubled the tail to 4 uA, so the
pair's gm rose while the injected noise current fell. The amplifier now gives
3.2 uV/rtHz at tt and 3.4 uV/rtHz at ff, for 17.4 uA quiescent.
