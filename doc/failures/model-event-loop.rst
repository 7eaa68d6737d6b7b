Model event loop that stalled
=============================

Symptom
-------
The first sequencer bench runs on the channel model crawled at a few thousand clk cycles
a second, and one case stopped advancing time altogether after a wake with a 48 uA
recharge.

Cause
-----
The model finds each crossing of vth by solving for the time at which cint's charge
reaches cint vth. It first did this by 90 steps of bisection on the charge, which in
Icarus cost about 3 ms a crossing. Newton's method fixed the speed, but the charge of a
recharging electrode was written as the difference of two nearly equal terms,
(target - v_final) t - (vdl - v_final) tau (1 - exp(-t / tau)), which loses every digit
for t of a few femtoseconds. The solver then saw no charge, returned its one-second
horizon, and the event loop waited there. Separately, a wait rounded to the
femtosecond grid could end a hair short of the crossing at large currents, and the loop
then asked for a zero wait forever.

Fix
---
The charge is now the starting current times t plus the double layer's correction,
tau x (t / tau - 1 + exp(-t / tau)), taken from its series below t / tau = 1e-3. Every
wait lasts at least 2 fs, and a crossing is taken once the charge still missing would
flow in less than that. Changes to an electrode made by a bench go through the model's
``set_rw`` task, which wakes the loop; a plain assignment did not, and the model slept
through a restarted converter until its horizon.
