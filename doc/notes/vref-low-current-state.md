# Reference: low-current resting state and false operating points

In the first sizing, with equal R2 in both branches, a DC sweep at tt settled with vout at
0.30 V and the two OTA inputs equal within 2 uV.

**Cause.** Below about 0.5 V both PNPs are off and each branch node is the branch current into
R2, so the two nodes are equal at any current and the OTA holds wherever it stands. The start-up
device lets go well below the design current and did not act there.

**Fix.** R2 of the Q2 branch is 8 % below that of the Q1 branch. While the PNPs are off, the Q2
node then sits below the Q1 node, and the OTA raises the current until the PNPs conduct. The
start-up device only needs to leave zero current.

DC sweeps of the supply still land on false roots of the xhigh_po model (at ff the Q2 branch
node at -253 V, with the core gates at ground). This is the voltage coefficient of the kit's
xhigh_po model (see the notes on the pump's false root). The testbench therefore moves the
supply in a transient, starting from the power-down state, which the solver finds at every
corner.
