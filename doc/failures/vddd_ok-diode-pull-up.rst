Supply detector pull-up from a diode chain
==========================================

The first vddd_ok pulled its sense node up through a chain of long
diode-connected PMOS devices straight into the node. The chain's current
falls exponentially as the node rises, so once vddd was removed the node
stalled near 0.5 V at ss, 0 C and ok never fell. A chain of three diodes also
spans 0.7 to 37 nA over the corners and four span 0.4 pA to 1 nA, so no
single chain met both the 20 nA budget at ff and a useful pull-up at ss.

We now use the chain as a reference (three diodes of three 0.3 x 10 um
devices, 0.25 to 12.5 nA) and copy half of it into the sense node with a
six-device stack, which stays a current source over the whole swing. A
W/L = 1 pull-down against a 3 uA keeper sets the rising trip near 0.8 V, and a
long W/L = 1/67 pull-down takes over once ok is high. The falling trip is
still low (0.39 to 0.55 V), because the pull-up is only nanoamps.
