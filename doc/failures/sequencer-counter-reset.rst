Sequencer counter unknown in the analog benches
================================================

Symptom
-------
With the wake bench's gate set to one converter period, ``valid`` never rose after
wake, although the converter ran and ``run`` was high. An Icarus run of the sequencer
alone with the same inputs showed the Gray counter, its synchroniser and the period
steps all unknown (``x``), so the sequencer never armed its count.

Cause
-----
The converter-side flops (``binary_fast``, ``gray_fast``) have an asynchronous reset on
the falling edge of ``rst_n`` and are clocked by the converter pulse alone. The benches
held ``rst_n`` low from time zero, which gives the simulator no falling edge, and the
converter does not run during reset, so those flops kept their unknown start value.
In silicon the reset is a level and clears them. A first try that started ``rst_n`` high
and pulled it low at 0.5 us did not help: d_cosim passes Icarus the changes of its
inputs, not their values at time zero, so Icarus never saw the high level and no edge
either. The channel and linearity figures were never affected, because they time
``fout`` directly.

Fix
---
Every bench that runs the sequencer now raises ``rst_n`` at 1.5 us and pulls it low
again at 3.5 us before releasing it at 5.5 us, so the reset reaches Icarus as an edge.
The wake bench takes ``count_start_us`` from ``valid`` with a gate of one period, that
is the first converter period that has passed through the synchroniser into the
counter.
