Reset switch dummy driven too early
===================================

A half-size dummy switch was added beside the cint reset switch to take back
its channel charge, first driven from the reset driver's input. That edge
comes before the switch opens, so the dummy drew its channel charge through
the still-closed switch and left cint at +1.4 mV at the end of the pulse,
against the target of well below 1 mV. We now drive the dummy from an
inverter on the switch gate, so it turns on only once the switch is off. cint
is 0.13 mV at the end of the pulse at 550 nA (the switch's 240 Ohm times the
current) and about 0.3 to 1 mV a few nanoseconds after the ramp restarts,
ramp included, at every corner.
