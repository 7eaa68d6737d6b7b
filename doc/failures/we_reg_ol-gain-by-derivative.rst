we_reg open-loop gain from a DC sweep
=====================================

The first open-loop bench took the gain as the derivative of the gate voltage
over a 2 uV sweep of sense. With about 1e5 of gain the gate moved 0.2 V a step,
so the derivative was under-sampled and the swing limits it gave were wrong.

The bench now holds the gate at each test level with a slow servo through a
1 GH choke and reads the gain from a 0.01 Hz AC run, and it prints the input
offset at each level, which is what the bias error sees.
