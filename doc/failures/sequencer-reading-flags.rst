Sequencer flags that did not belong to one reading
===================================================

Symptom
-------
The sequencer bench around the channel model failed three cases on the sequencer as it
stood before the model was built. In scan mode no result ever appeared with ``valid``
high. After a wake with a short settle, one fast Gray step during the recharge set
``overrange``, and every later reading kept it. A count that ran into 2^24 - 1 at
110 MOhm with ``gate_log2`` 14 came out as a plain valid result.

Cause
-----
In scan mode the end of a gate set ``valid`` and, further down the same clocked block,
the start of the next channel change cleared it, so the later assignment won in the same
cycle. ``overrange`` was set in the measuring state and cleared only by reset. The
saturating count was reported without looking at whether it had saturated.

Fix
---
A scan result is now held with ``valid`` high and ``result_chan`` naming its electrode
until the next result replaces it. A flag for skipped Gray steps is cleared at the start
of each gate, and ``overrange`` is registered with each result from that flag, a step of
more than three in the last cycle, or a saturated count. A channel request outside scan
mode, and power-down, clear ``valid`` and ``overrange`` together. The bench cases scan,
overrange and saturation cover the three faults (``tb/sequencer_tb.sv``).
