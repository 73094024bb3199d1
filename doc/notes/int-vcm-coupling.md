# Bank groups couple the output common mode into vcm

The common-mode loop gain of int1 at ss_cold crossed unity with a phase of +227 degrees, and below 1 kHz its phase rose while its magnitude fell, which is the sign of an open-loop pole in the right half-plane. With vcm on an ideal source in a scratch deck this behaviour disappeared. Each switched-off group ties its free plate to vcm, so up to 31 C_u per side couple the output common mode into the shared vcm node, which also sets the reference of the common-mode amplifier. This path has positive feedback, but its gain is the ratio of the bank capacitance to the vcm decoupling, so the closed loop stays stable. The stability testbench wraps the phase into -180 to 180 degrees before it forms the margin. The vcm decoupling in the bias cell must stay large against the banks of all three integrators.
